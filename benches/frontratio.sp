frontratio: capacitor ratios of mimarray_frontend with every top plate at virtual ground

* top plates held at 0 V, so each source carries only its capacitor's current
XDUT TCFP TCFN TCINP TCINN BOT BOT BOT BOT VSS mimarray_frontend
VTCFP TCFP 0 0
VTCFN TCFN 0 0
VTCINP TCINP 0 0
VTCINN TCINN 0 0
VSS VSS 0 0

* one drive for every bottom plate
VDRIVE BOT 0 DC 0 AC 1

.control
set num_threads=1
ac lin 1 100k 100k
let current_cfp = mag(i(vtcfp))
let current_cfn = mag(i(vtcfn))
let current_cinp = mag(i(vtcinp))
let current_cinn = mag(i(vtcinn))
print current_cfp
print current_cfn
print current_cinp
print current_cinn
echo "frequency_hz = 100000"
.endc
.end
