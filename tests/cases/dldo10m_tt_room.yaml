block: dldo10m_room
kit: sky130

corners:
  process: [tt]
  temperature_c: [27]

supply:
  vin_min_v: 1.2
  vin_max_v: 1.8

output:
  vout_v: 1.0
  load_capacitance_f: 100.0e-12
  deadzone_low_v: 0.975
  deadzone_high_v: 1.025

load:
  min_a: 10.0e-6
  max_a: 10.0e-3

load_step:
  low_a: 0.1e-3
  high_a: 10.0e-3
  edge_s: 10.0e-9
  droop_max_v: 0.180
  recovery_max_s: 500.0e-9

quiescent:
  max_a: 30.0e-6
  at_load_a: 1.0e-3

ripple:
  max_v: 0.020
  at_load_a: [50.0e-6, 10.0e-3]

limit_cycle:
  free_from_a: 10.0e-6
  free_to_a: 10.0e-3

mismatch:
  samples: 40
  passing_min: 38
  vin_v: 1.2
  process: ss
  dc_error_max_v: 0.025

power_device:
  model: sky130_fd_pr__pfet_01v8_lvt
  length_min_um: 0.35

coupling:
  efficiency_min: 0.9
  capacitor_model: sky130_fd_pr__cap_mim_m3_1

prediction:
  agreement_max: 0.30

stretch:
  area_max_um2: 80000
  efficiency_min: 0.90
  efficiency_from_load_a: 100.0e-6
