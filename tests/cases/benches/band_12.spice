* a band edge of 12 GHz
.param band_low=3.1e+09 band_high=1.2e+10
