# Generated cells and their parameters

namespace eval lemur {
    variable cells {
        guardring_small    {guardring 4 3 ptap}
        guardring_medium   {guardring 10 8 ptap}
        guardring_large    {guardring 30 20 ptap}
        guardring_n_small  {guardring 4 3 ntap}
        guardring_n_medium {guardring 10 8 ntap}
        guardring_n_large  {guardring 30 20 ntap}
        ccpair_small       {ccpair nfet_g5v0d10v5 1 0.5 4 1}
        ccpair_medium      {ccpair nfet_g5v0d10v5 2 1 8 2}
        ccpair_large       {ccpair nfet_g5v0d10v5 0.8 20 4 2}
        mirror_ratio1      {mirror nfet_g5v0d10v5 2 1 1 4}
        mirror_ratio2      {mirror nfet_g5v0d10v5 2 1 2 2}
        mirror_ratio4      {mirror nfet_g5v0d10v5 2 1 4 2}
        mirror_p_ratio1    {mirror pfet_g5v0d10v5 2 1 1 4}
        mirror_p_ratio2    {mirror pfet_g5v0d10v5 2 1 2 2}
        mirror_p_ratio4    {mirror pfet_g5v0d10v5 2 1 4 2}
        tgate_w1           {tgate 1 1 0.5}
        tgate_w2           {tgate 2 2 0.5}
        tgate_w4           {tgate 4 4 0.5}
        mimarray_2x2       {mimarray 14 2 2 {A 2 B 2}}
        mimarray_4x4       {mimarray 14 4 4 {A 12 B 4}}
        mimarray_6x6       {mimarray 14 6 6 {A 24 B 12}}
    }
}
