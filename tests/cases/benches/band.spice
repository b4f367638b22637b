* the band edges of uwb.spec, as hoads size writes them for the benches
.param band_low=3.1e+09 band_high=1.06e+10
