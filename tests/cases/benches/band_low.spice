* a band edge of 7 GHz, below the end of the nf_avg row
.param band_low=3.1e+09 band_high=7e+09
