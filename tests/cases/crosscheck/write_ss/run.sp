* write at ss, 0.9 V, 27 C, header and design values of a run without its bench
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=1 gmin=1e-15
.temp 27
.param vdd=0.9
.include cells.spice
.param vneg=-0.8 v1_min=0.85 v0_max=0.35 t_write=30n
.param edge=0.2n width=200n t_a=1n t_b={t_a+width+20n}
.end
