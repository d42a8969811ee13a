# Written by bugram bench gc2t -corners {tt ss ff sf fs} -mc 40 -seed 11
name: gc2t
description: 'Bench figures of gc2t from the xschem benches in benches/ on the extracted gc2t_tile and gc2t_array'
PDK: sky130A
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  netlist: build/cace/gc2t/netlist
  templates: build/cace/gc2t/templates
  scripts: build/cace/gc2t/scripts
  runs: build/cace/gc2t/runs

default_conditions:
  corner:
    display: Corner
    description: 'process corner of the combined sky130A models'
    enumerate: [tt, ss, ff, sf, fs]
  vdd:
    display: Supply
    unit: V
    typical: 0.9
  temperature:
    display: Temperature
    unit: C
    typical: 27
  mismatch:
    display: Mismatch
    description: 'MC_MM_SWITCH of the models, 1 in the 40 mismatch samples of each corner'
    typical: 0
  seed:
    display: Seed
    description: 'ngspice seed, 1 with nominal devices'
    typical: 1

parameters:
  retention_tt:
    display: 'retention at tt, nominal devices'
    description: 'bench benches/retention.sch at tt with nominal devices'
    spec:
      tret_us: {minimum: {value: 100}, maximum: {value: any}}  # retention_nominal
      lower_bound: {minimum: {value: any}, maximum: {value: any}}
      v0_release_v: {minimum: {value: any}, maximum: {value: any}}
      v1_release_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [tt]
    tool:
      ngspice:
        template: retention.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [tret_us, lower_bound, v0_release_v, v1_release_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  retention_tt_mc:
    display: 'retention at tt, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/retention.sch at tt with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      tret_us: {minimum: {value: 100}, maximum: {value: any}}  # retention
      lower_bound: {minimum: {value: any}, maximum: {value: any}}
      v0_release_v: {minimum: {value: any}, maximum: {value: any}}
      v1_release_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [tt]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: retention.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [tret_us, lower_bound, v0_release_v, v1_release_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  retention_ss:
    display: 'retention at ss, nominal devices'
    description: 'bench benches/retention.sch at ss with nominal devices'
    spec:
      tret_us: {minimum: {value: 100}, maximum: {value: any}}  # retention_nominal
      lower_bound: {minimum: {value: any}, maximum: {value: any}}
      v0_release_v: {minimum: {value: any}, maximum: {value: any}}
      v1_release_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [ss]
    tool:
      ngspice:
        template: retention.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [tret_us, lower_bound, v0_release_v, v1_release_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  retention_ss_mc:
    display: 'retention at ss, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/retention.sch at ss with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      tret_us: {minimum: {value: 100}, maximum: {value: any}}  # retention
      lower_bound: {minimum: {value: any}, maximum: {value: any}}
      v0_release_v: {minimum: {value: any}, maximum: {value: any}}
      v1_release_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [ss]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: retention.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [tret_us, lower_bound, v0_release_v, v1_release_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  retention_ff:
    display: 'retention at ff, nominal devices'
    description: 'bench benches/retention.sch at ff with nominal devices'
    spec:
      tret_us: {minimum: {value: 100}, maximum: {value: any}}  # retention_nominal
      lower_bound: {minimum: {value: any}, maximum: {value: any}}
      v0_release_v: {minimum: {value: any}, maximum: {value: any}}
      v1_release_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [ff]
    tool:
      ngspice:
        template: retention.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [tret_us, lower_bound, v0_release_v, v1_release_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  retention_ff_mc:
    display: 'retention at ff, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/retention.sch at ff with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      tret_us: {minimum: {value: 100}, maximum: {value: any}}  # retention
      lower_bound: {minimum: {value: any}, maximum: {value: any}}
      v0_release_v: {minimum: {value: any}, maximum: {value: any}}
      v1_release_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [ff]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: retention.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [tret_us, lower_bound, v0_release_v, v1_release_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  retention_sf:
    display: 'retention at sf, nominal devices'
    description: 'bench benches/retention.sch at sf with nominal devices'
    spec:
      tret_us: {minimum: {value: 100}, maximum: {value: any}}  # retention_nominal
      lower_bound: {minimum: {value: any}, maximum: {value: any}}
      v0_release_v: {minimum: {value: any}, maximum: {value: any}}
      v1_release_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [sf]
    tool:
      ngspice:
        template: retention.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [tret_us, lower_bound, v0_release_v, v1_release_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  retention_sf_mc:
    display: 'retention at sf, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/retention.sch at sf with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      tret_us: {minimum: {value: 100}, maximum: {value: any}}  # retention
      lower_bound: {minimum: {value: any}, maximum: {value: any}}
      v0_release_v: {minimum: {value: any}, maximum: {value: any}}
      v1_release_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [sf]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: retention.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [tret_us, lower_bound, v0_release_v, v1_release_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  retention_fs:
    display: 'retention at fs, nominal devices'
    description: 'bench benches/retention.sch at fs with nominal devices'
    spec:
      tret_us: {minimum: {value: 100}, maximum: {value: any}}  # retention_nominal
      lower_bound: {minimum: {value: any}, maximum: {value: any}}
      v0_release_v: {minimum: {value: any}, maximum: {value: any}}
      v1_release_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [fs]
    tool:
      ngspice:
        template: retention.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [tret_us, lower_bound, v0_release_v, v1_release_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  retention_fs_mc:
    display: 'retention at fs, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/retention.sch at fs with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      tret_us: {minimum: {value: 100}, maximum: {value: any}}  # retention
      lower_bound: {minimum: {value: any}, maximum: {value: any}}
      v0_release_v: {minimum: {value: any}, maximum: {value: any}}
      v1_release_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [fs]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: retention.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [tret_us, lower_bound, v0_release_v, v1_release_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  write_tt:
    display: 'write at tt, nominal devices'
    description: 'bench benches/write.sch at tt with nominal devices'
    spec:
      t90_ns: {minimum: {value: any}, maximum: {value: any}}
      vstress_v: {minimum: {value: any}, maximum: {value: 1.95}}  # stress
    conditions:
      corner:
        enumerate: [tt]
    tool:
      ngspice:
        template: write.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [t90_ns, vstress_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  write_tt_mc:
    display: 'write at tt, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/write.sch at tt with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      t90_ns: {minimum: {value: any}, maximum: {value: any}}
      vstress_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [tt]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: write.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [t90_ns, vstress_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  write_ss:
    display: 'write at ss, nominal devices'
    description: 'bench benches/write.sch at ss with nominal devices'
    spec:
      t90_ns: {minimum: {value: any}, maximum: {value: 20}}  # write
      vstress_v: {minimum: {value: any}, maximum: {value: 1.95}}  # stress
    conditions:
      corner:
        enumerate: [ss]
    tool:
      ngspice:
        template: write.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [t90_ns, vstress_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  write_ss_mc:
    display: 'write at ss, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/write.sch at ss with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      t90_ns: {minimum: {value: any}, maximum: {value: any}}
      vstress_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [ss]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: write.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [t90_ns, vstress_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  write_ff:
    display: 'write at ff, nominal devices'
    description: 'bench benches/write.sch at ff with nominal devices'
    spec:
      t90_ns: {minimum: {value: any}, maximum: {value: any}}
      vstress_v: {minimum: {value: any}, maximum: {value: 1.95}}  # stress
    conditions:
      corner:
        enumerate: [ff]
    tool:
      ngspice:
        template: write.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [t90_ns, vstress_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  write_ff_mc:
    display: 'write at ff, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/write.sch at ff with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      t90_ns: {minimum: {value: any}, maximum: {value: any}}
      vstress_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [ff]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: write.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [t90_ns, vstress_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  write_sf:
    display: 'write at sf, nominal devices'
    description: 'bench benches/write.sch at sf with nominal devices'
    spec:
      t90_ns: {minimum: {value: any}, maximum: {value: any}}
      vstress_v: {minimum: {value: any}, maximum: {value: 1.95}}  # stress
    conditions:
      corner:
        enumerate: [sf]
    tool:
      ngspice:
        template: write.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [t90_ns, vstress_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  write_sf_mc:
    display: 'write at sf, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/write.sch at sf with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      t90_ns: {minimum: {value: any}, maximum: {value: any}}
      vstress_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [sf]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: write.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [t90_ns, vstress_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  write_fs:
    display: 'write at fs, nominal devices'
    description: 'bench benches/write.sch at fs with nominal devices'
    spec:
      t90_ns: {minimum: {value: any}, maximum: {value: any}}
      vstress_v: {minimum: {value: any}, maximum: {value: 1.95}}  # stress
    conditions:
      corner:
        enumerate: [fs]
    tool:
      ngspice:
        template: write.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [t90_ns, vstress_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  write_fs_mc:
    display: 'write at fs, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/write.sch at fs with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      t90_ns: {minimum: {value: any}, maximum: {value: any}}
      vstress_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [fs]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: write.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [t90_ns, vstress_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  hold_tt:
    display: 'hold at tt, nominal devices'
    description: 'bench benches/hold.sch at tt with nominal devices'
    spec:
      margin1_mv: {minimum: {value: 0}, maximum: {value: any}}  # hold_1
      margin0_mv: {minimum: {value: 0}, maximum: {value: any}}  # hold_0
    conditions:
      corner:
        enumerate: [tt]
    tool:
      ngspice:
        template: hold.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [margin1_mv, margin0_mv]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  hold_tt_mc:
    display: 'hold at tt, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/hold.sch at tt with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      margin1_mv: {minimum: {value: any}, maximum: {value: any}}
      margin0_mv: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [tt]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: hold.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [margin1_mv, margin0_mv]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  hold_ss:
    display: 'hold at ss, nominal devices'
    description: 'bench benches/hold.sch at ss with nominal devices'
    spec:
      margin1_mv: {minimum: {value: 0}, maximum: {value: any}}  # hold_1
      margin0_mv: {minimum: {value: 0}, maximum: {value: any}}  # hold_0
    conditions:
      corner:
        enumerate: [ss]
    tool:
      ngspice:
        template: hold.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [margin1_mv, margin0_mv]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  hold_ss_mc:
    display: 'hold at ss, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/hold.sch at ss with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      margin1_mv: {minimum: {value: any}, maximum: {value: any}}
      margin0_mv: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [ss]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: hold.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [margin1_mv, margin0_mv]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  hold_ff:
    display: 'hold at ff, nominal devices'
    description: 'bench benches/hold.sch at ff with nominal devices'
    spec:
      margin1_mv: {minimum: {value: 0}, maximum: {value: any}}  # hold_1
      margin0_mv: {minimum: {value: 0}, maximum: {value: any}}  # hold_0
    conditions:
      corner:
        enumerate: [ff]
    tool:
      ngspice:
        template: hold.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [margin1_mv, margin0_mv]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  hold_ff_mc:
    display: 'hold at ff, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/hold.sch at ff with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      margin1_mv: {minimum: {value: 0}, maximum: {value: any}}  # hold_1_samples
      margin0_mv: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [ff]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: hold.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [margin1_mv, margin0_mv]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  hold_sf:
    display: 'hold at sf, nominal devices'
    description: 'bench benches/hold.sch at sf with nominal devices'
    spec:
      margin1_mv: {minimum: {value: 0}, maximum: {value: any}}  # hold_1
      margin0_mv: {minimum: {value: 0}, maximum: {value: any}}  # hold_0
    conditions:
      corner:
        enumerate: [sf]
    tool:
      ngspice:
        template: hold.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [margin1_mv, margin0_mv]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  hold_sf_mc:
    display: 'hold at sf, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/hold.sch at sf with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      margin1_mv: {minimum: {value: any}, maximum: {value: any}}
      margin0_mv: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [sf]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: hold.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [margin1_mv, margin0_mv]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  hold_fs:
    display: 'hold at fs, nominal devices'
    description: 'bench benches/hold.sch at fs with nominal devices'
    spec:
      margin1_mv: {minimum: {value: 0}, maximum: {value: any}}  # hold_1
      margin0_mv: {minimum: {value: 0}, maximum: {value: any}}  # hold_0
    conditions:
      corner:
        enumerate: [fs]
    tool:
      ngspice:
        template: hold.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [margin1_mv, margin0_mv]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  hold_fs_mc:
    display: 'hold at fs, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/hold.sch at fs with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      margin1_mv: {minimum: {value: 0}, maximum: {value: any}}  # hold_1_samples
      margin0_mv: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [fs]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: hold.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [margin1_mv, margin0_mv]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  read_tt:
    display: 'read at tt, nominal devices'
    description: 'bench benches/read.sch at tt with nominal devices'
    spec:
      sep_mv: {minimum: {value: 200}, maximum: {value: any}}  # separation_nominal
      errors: {minimum: {value: any}, maximum: {value: 0}}  # read_errors_nominal
      access_ns: {minimum: {value: any}, maximum: {value: any}}
      vclamp_mv: {minimum: {value: any}, maximum: {value: any}}
      iclamp_ua: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [tt]
    tool:
      ngspice:
        template: read.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [sep_mv, errors, access_ns, vclamp_mv, iclamp_ua]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  read_tt_mc:
    display: 'read at tt, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/read.sch at tt with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      sep_mv: {minimum: {value: 200}, maximum: {value: any}}  # separation
      errors: {minimum: {value: any}, maximum: {value: 0}}  # read_errors
      access_ns: {minimum: {value: any}, maximum: {value: any}}
      vclamp_mv: {minimum: {value: any}, maximum: {value: any}}
      iclamp_ua: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [tt]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: read.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [sep_mv, errors, access_ns, vclamp_mv, iclamp_ua]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  read_ss:
    display: 'read at ss, nominal devices'
    description: 'bench benches/read.sch at ss with nominal devices'
    spec:
      sep_mv: {minimum: {value: 200}, maximum: {value: any}}  # separation_nominal
      errors: {minimum: {value: any}, maximum: {value: 0}}  # read_errors_nominal
      access_ns: {minimum: {value: any}, maximum: {value: any}}
      vclamp_mv: {minimum: {value: any}, maximum: {value: any}}
      iclamp_ua: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [ss]
    tool:
      ngspice:
        template: read.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [sep_mv, errors, access_ns, vclamp_mv, iclamp_ua]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  read_ss_mc:
    display: 'read at ss, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/read.sch at ss with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      sep_mv: {minimum: {value: 200}, maximum: {value: any}}  # separation
      errors: {minimum: {value: any}, maximum: {value: 0}}  # read_errors
      access_ns: {minimum: {value: any}, maximum: {value: any}}
      vclamp_mv: {minimum: {value: any}, maximum: {value: any}}
      iclamp_ua: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [ss]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: read.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [sep_mv, errors, access_ns, vclamp_mv, iclamp_ua]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  read_ff:
    display: 'read at ff, nominal devices'
    description: 'bench benches/read.sch at ff with nominal devices'
    spec:
      sep_mv: {minimum: {value: 200}, maximum: {value: any}}  # separation_nominal
      errors: {minimum: {value: any}, maximum: {value: 0}}  # read_errors_nominal
      access_ns: {minimum: {value: any}, maximum: {value: any}}
      vclamp_mv: {minimum: {value: any}, maximum: {value: any}}
      iclamp_ua: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [ff]
    tool:
      ngspice:
        template: read.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [sep_mv, errors, access_ns, vclamp_mv, iclamp_ua]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  read_ff_mc:
    display: 'read at ff, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/read.sch at ff with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      sep_mv: {minimum: {value: 200}, maximum: {value: any}}  # separation
      errors: {minimum: {value: any}, maximum: {value: 0}}  # read_errors
      access_ns: {minimum: {value: any}, maximum: {value: any}}
      vclamp_mv: {minimum: {value: any}, maximum: {value: any}}
      iclamp_ua: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [ff]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: read.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [sep_mv, errors, access_ns, vclamp_mv, iclamp_ua]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  read_sf:
    display: 'read at sf, nominal devices'
    description: 'bench benches/read.sch at sf with nominal devices'
    spec:
      sep_mv: {minimum: {value: 200}, maximum: {value: any}}  # separation_nominal
      errors: {minimum: {value: any}, maximum: {value: 0}}  # read_errors_nominal
      access_ns: {minimum: {value: any}, maximum: {value: any}}
      vclamp_mv: {minimum: {value: any}, maximum: {value: any}}
      iclamp_ua: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [sf]
    tool:
      ngspice:
        template: read.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [sep_mv, errors, access_ns, vclamp_mv, iclamp_ua]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  read_sf_mc:
    display: 'read at sf, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/read.sch at sf with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      sep_mv: {minimum: {value: 200}, maximum: {value: any}}  # separation
      errors: {minimum: {value: any}, maximum: {value: 0}}  # read_errors
      access_ns: {minimum: {value: any}, maximum: {value: any}}
      vclamp_mv: {minimum: {value: any}, maximum: {value: any}}
      iclamp_ua: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [sf]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: read.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [sep_mv, errors, access_ns, vclamp_mv, iclamp_ua]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  read_fs:
    display: 'read at fs, nominal devices'
    description: 'bench benches/read.sch at fs with nominal devices'
    spec:
      sep_mv: {minimum: {value: 200}, maximum: {value: any}}  # separation_nominal
      errors: {minimum: {value: any}, maximum: {value: 0}}  # read_errors_nominal
      access_ns: {minimum: {value: any}, maximum: {value: any}}
      vclamp_mv: {minimum: {value: any}, maximum: {value: any}}
      iclamp_ua: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [fs]
    tool:
      ngspice:
        template: read.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [sep_mv, errors, access_ns, vclamp_mv, iclamp_ua]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  read_fs_mc:
    display: 'read at fs, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/read.sch at fs with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      sep_mv: {minimum: {value: 200}, maximum: {value: any}}  # separation
      errors: {minimum: {value: any}, maximum: {value: 0}}  # read_errors
      access_ns: {minimum: {value: any}, maximum: {value: any}}
      vclamp_mv: {minimum: {value: any}, maximum: {value: any}}
      iclamp_ua: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [fs]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: read.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [sep_mv, errors, access_ns, vclamp_mv, iclamp_ua]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  sense_tt:
    display: 'sense at tt, nominal devices'
    description: 'bench benches/sense.sch at tt with nominal devices'
    spec:
      trip_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [tt]
    tool:
      ngspice:
        template: sense.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [trip_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  sense_tt_mc:
    # sense_window_tt: 3sigma of the samples, which CACE does not compute
    display: 'sense at tt, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/sense.sch at tt with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      trip_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [tt]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: sense.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [trip_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  sense_ss:
    display: 'sense at ss, nominal devices'
    description: 'bench benches/sense.sch at ss with nominal devices'
    spec:
      trip_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [ss]
    tool:
      ngspice:
        template: sense.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [trip_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  sense_ss_mc:
    # sense_window_ss: 3sigma of the samples, which CACE does not compute
    display: 'sense at ss, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/sense.sch at ss with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      trip_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [ss]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: sense.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [trip_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  sense_ff:
    display: 'sense at ff, nominal devices'
    description: 'bench benches/sense.sch at ff with nominal devices'
    spec:
      trip_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [ff]
    tool:
      ngspice:
        template: sense.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [trip_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  sense_ff_mc:
    # sense_window_ff: 3sigma of the samples, which CACE does not compute
    display: 'sense at ff, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/sense.sch at ff with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      trip_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [ff]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: sense.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [trip_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  sense_sf:
    display: 'sense at sf, nominal devices'
    description: 'bench benches/sense.sch at sf with nominal devices'
    spec:
      trip_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [sf]
    tool:
      ngspice:
        template: sense.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [trip_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  sense_sf_mc:
    # sense_window_sf: 3sigma of the samples, which CACE does not compute
    display: 'sense at sf, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/sense.sch at sf with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      trip_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [sf]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: sense.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [trip_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  sense_fs:
    display: 'sense at fs, nominal devices'
    description: 'bench benches/sense.sch at fs with nominal devices'
    spec:
      trip_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [fs]
    tool:
      ngspice:
        template: sense.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [trip_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
  sense_fs_mc:
    # sense_window_fs: 3sigma of the samples, which CACE does not compute
    display: 'sense at fs, 40 mismatch samples, seeds 11001 to 11040'
    description: 'bench benches/sense.sch at fs with 40 mismatch samples, seeds 11001 to 11040'
    spec:
      trip_v: {minimum: {value: any}, maximum: {value: any}}
    conditions:
      corner:
        enumerate: [fs]
      mismatch:
        typical: 1
      seed:
        enumerate: [11001, 11002, 11003, 11004, 11005, 11006, 11007, 11008, 11009, 11010, 11011, 11012, 11013, 11014, 11015, 11016, 11017, 11018, 11019, 11020, 11021, 11022, 11023, 11024, 11025, 11026, 11027, 11028, 11029, 11030, 11031, 11032, 11033, 11034, 11035, 11036, 11037, 11038, 11039, 11040]
    tool:
      ngspice:
        template: sense.sch
        format: ascii
        suffix: .data
        variables: [null, null]
        script: figures.py
        script_variables: [trip_v]
        spiceinit_path: build/cace/gc2t/init/.spiceinit
