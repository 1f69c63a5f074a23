trim table alone: the code that the table sets at the run's corner

.param code=0
.include ../../benches/trim_codes.inc
VCODE code 0 {code}
RCODE code 0 1k
.control
op
let code_set = v(code)
echo "code_set = $&code_set"
.endc
.end
