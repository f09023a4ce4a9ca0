* run at tt, 1.8 V, 37 C
.option seed=2 gmin=1e-15
.temp 37
