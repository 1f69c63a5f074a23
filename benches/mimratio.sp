mimratio: capacitor ratio of mimarray_4x4 with both top plates at virtual ground

* top plates held at 0 V, so each source carries only its capacitor's current
XDUT TA TB BOT BOT VSS mimarray_4x4
VTA TA 0 0
VTB TB 0 0
VSS VSS 0 0

* one drive for both bottom plates
VDRIVE BOT 0 DC 0 AC 1

.control
set num_threads=1
ac lin 1 100k 100k
let current_a = mag(i(vta))
let current_b = mag(i(vtb))
print current_a
print current_b
echo "frequency_hz = 100000"
.endc
.end
