* run at tt, 0.9 V, 27 C
.temp 27
.param vdd=0.9
.include cells.spice
.param vneg=-0.8 v1_min=0.85 v0_max=0.35
.param edge=0.2n width=200n span=200m
.end
