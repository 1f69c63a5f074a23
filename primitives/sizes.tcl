# Generated cells and their parameters
#
# Each cell maps to a dict: kind names the primitive (primitives/KIND.tcl),
# and the other keys are exactly the parameters that the kind takes.

namespace eval lemur {
    variable cells {
        guardring_small    {kind guardring width 4 height 3 tap ptap}
        guardring_medium   {kind guardring width 10 height 8 tap ptap}
        guardring_large    {kind guardring width 30 height 20 tap ptap}
        guardring_n_small  {kind guardring width 4 height 3 tap ntap}
        guardring_n_medium {kind guardring width 10 height 8 tap ntap}
        guardring_n_large  {kind guardring width 30 height 20 tap ntap}
        ccpair_small       {kind ccpair type nfet_g5v0d10v5 w 1 l 0.5 fingers 4 rows 1}
        ccpair_medium      {kind ccpair type nfet_g5v0d10v5 w 2 l 1 fingers 8 rows 2}
        ccpair_large       {kind ccpair type nfet_g5v0d10v5 w 0.8 l 20 fingers 4 rows 2}
        mirror_ratio1      {kind mirror type nfet_g5v0d10v5 w 2 l 1 ratio 1 fingers 4}
        mirror_ratio2      {kind mirror type nfet_g5v0d10v5 w 2 l 1 ratio 2 fingers 2}
        mirror_ratio4      {kind mirror type nfet_g5v0d10v5 w 2 l 1 ratio 4 fingers 2}
        mirror_p_ratio1    {kind mirror type pfet_g5v0d10v5 w 2 l 1 ratio 1 fingers 4}
        mirror_p_ratio2    {kind mirror type pfet_g5v0d10v5 w 2 l 1 ratio 2 fingers 2}
        mirror_p_ratio4    {kind mirror type pfet_g5v0d10v5 w 2 l 1 ratio 4 fingers 2}
        tgate_w1           {kind tgate wn 1 wp 1 l 0.5}
        tgate_w2           {kind tgate wn 2 wp 2 l 0.5}
        tgate_w4           {kind tgate wn 4 wp 4 l 0.5}
        mimarray_2x2       {kind mimarray unit 14 columns 2 rows 2 caps {A 2 B 2}}
        mimarray_4x4       {kind mimarray unit 14 columns 4 rows 4 caps {A 12 B 4}}
        mimarray_6x6       {kind mimarray unit 14 columns 6 rows 6 caps {A 24 B 12}}
        mimarray_frontend  {kind mimarray unit 20 columns 3 rows 4 caps {CFP 2 CFN 2 CINP 4 CINN 4}}
        resistor_l20       {kind resistor width 0.35 length 20 bodies 2 pair 0}
        resistor_l90       {kind resistor width 0.35 length 90 bodies 3 pair 0}
        resistor_pair_l90  {kind resistor width 0.35 length 90 bodies 3 pair 1}
    }
}
