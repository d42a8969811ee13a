call {-topo 2T -mw pfet_01v8_hvt -mr nfet_01v8_lvt -vdd 0.9 -rows 16 -tret 100u -samples 40}
size {0.42 0.25 0.42 0.25 -0.8 0}
