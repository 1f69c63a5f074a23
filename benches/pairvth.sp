pairvth: threshold difference of the two devices of ccpair_large

* both devices just under threshold, where the current follows the threshold
* and the current-factor mismatch adds almost nothing
XDUT DA DB G G S B ccpair_large
VDA DA 0 1.0
VDB DB 0 1.0
VG G 0 0.7
VS S 0 0
VB B 0 0

.control
set num_threads=1
dc VG 0.7 0.701 0.001
let current_a = -i(vda)
let current_b = -i(vdb)
let gm_a = current_a[1] - current_a[0]
let gm_b = current_b[1] - current_b[0]
let dvth_mv = (current_b[0] - current_a[0]) / ((gm_a + gm_b) / 2)
echo "dvth_mv = $&dvth_mv"
.endc
.end
