# Cases of the sequencer bench. Each tone entry is [k, A_k in Vref, phi_k in degrees at the
# window's first sample], level is the DC level B in Vref, and offset and offset_q are the input
# offsets of modulators I and Q in DAC steps a sample. mode is 0 (time-shared, the default),
# 1 (parallel) or 2 (cross-check). start_at is the sample count (mod 144) on which start is
# seen, and busy_start the number of clocks after it at which a second start, with other
# settings, must be ignored.

[[case]]
name = "tone30_k1_m2"
harmonic = 1
periods = 2
level = 0.03
tone = [[1, 0.5, 30.0]]

[[case]]
name = "tone30_k0_m2"
harmonic = 0
periods = 2
level = 0.03
tone = [[1, 0.5, 30.0]]

[[case]]
name = "tone225_k1_m4"
harmonic = 1
periods = 4
tone = [[1, 0.5, 225.0]]

[[case]]
name = "zero_k1_m2"
harmonic = 1
periods = 2

[[case]]
name = "second_k2_m4"
harmonic = 2
periods = 4
offset = 0.02
tone = [[1, 0.3, 0.0], [2, 0.12, -60.0]]

# a third harmonic at phase 0 measured some periods after k = 1, started off the period
[[case]]
name = "leak_k1_m2"
harmonic = 1
periods = 2
tone = [[1, 0.4, 0.0], [3, 0.15, 0.0]]

[[case]]
name = "third_k3_m2_off_period"
harmonic = 3
periods = 2
start_at = 24
tone = [[1, 0.4, 0.0], [3, 0.15, 0.0]]

[[case]]
name = "busy_k1_m2"
harmonic = 1
periods = 2
busy_start = 200
tone = [[1, 0.4, 0.0], [3, 0.15, 0.0]]

# second start while the first waits for count 0
[[case]]
name = "busy_armed_k2_m2"
harmonic = 2
periods = 2
start_at = 60
busy_start = 40
level = -0.1
tone = [[2, 0.3, 135.0]]

[[case]]
name = "fourth_k4_m512"
harmonic = 4
periods = 512
offset = -0.02
tone = [[1, 0.3, 100.0], [4, 0.1, -135.0]]

[[case]]
name = "dc_k0_m512"
harmonic = 0
periods = 512
level = -0.55

# the harmonic input is ignored in a sweep
[[case]]
name = "sweep_m2"
sweep = true
harmonic = 7
periods = 2
level = -0.05
tone = [[1, 0.35, 60.0], [2, 0.05, -30.0], [3, 0.08, 150.0], [4, 0.04, 90.0]]

[[case]]
name = "sweep_m4"
sweep = true
periods = 4
level = 0.1
offset = -0.03
tone = [[1, 0.3, -100.0], [3, 0.1, 45.0]]

[[case]]
name = "sweep_m16_off_period"
sweep = true
periods = 16
start_at = 100
tone = [[1, 0.25, 170.0], [2, 0.1, 10.0], [3, 0.06, -80.0], [4, 0.08, 200.0]]

# second start in the quadrature window of k = 1
[[case]]
name = "sweep_m2_busy"
sweep = true
periods = 2
busy_start = 1000
level = 0.2
tone = [[1, 0.2, 300.0], [2, 0.1, 75.0]]

# dual configuration, after the sweeps so that every earlier word must read as unwritten
[[case]]
name = "parallel_k1_m2"
mode = 1
harmonic = 1
periods = 2
level = 0.03
offset = 0.01
offset_q = -0.015
tone = [[1, 0.5, 30.0]]

[[case]]
name = "parallel_k0_m16"
mode = 1
harmonic = 0
periods = 16
level = 0.5
offset_q = 0.03
tone = [[1, 0.08, 80.0]]

[[case]]
name = "parallel_k3_m4_off_period"
mode = 1
harmonic = 3
periods = 4
start_at = 70
offset = -0.01
offset_q = 0.02
tone = [[1, 0.4, 0.0], [3, 0.15, 20.0]]

# second start in the window, with mode and settings changed
[[case]]
name = "parallel_busy_k2_m2"
mode = 1
harmonic = 2
periods = 2
busy_start = 100
offset_q = 0.01
tone = [[1, 0.2, 45.0], [2, 0.25, -100.0]]

# second start while the first waits for count 0
[[case]]
name = "parallel_busy_armed_k4_m2"
mode = 1
harmonic = 4
periods = 2
start_at = 90
busy_start = 30
offset = 0.02
tone = [[4, 0.3, 160.0]]

[[case]]
name = "parallel_sweep_m2"
mode = 1
sweep = true
harmonic = 6
periods = 2
level = -0.05
offset_q = -0.02
tone = [[1, 0.35, 60.0], [2, 0.05, -30.0], [3, 0.08, 150.0], [4, 0.04, 90.0]]

[[case]]
name = "parallel_sweep_m4_off_period"
mode = 1
sweep = true
periods = 4
start_at = 17
level = 0.1
offset = 0.015
tone = [[1, 0.3, -100.0], [3, 0.1, 45.0]]

[[case]]
name = "cross_sweep_m2"
mode = 2
sweep = true
periods = 2
level = 0.08
offset = -0.01
offset_q = 0.025
tone = [[1, 0.25, 170.0], [2, 0.1, 10.0], [3, 0.06, -80.0], [4, 0.08, 200.0]]

# 0.4% of 1,100 counts, so the two modulators differ by several counts
[[case]]
name = "cross_k1_m16"
mode = 2
harmonic = 1
periods = 16
offset_q = 0.01
tone = [[1, 0.5, 225.0]]

[[case]]
name = "cross_k0_m2"
mode = 2
harmonic = 0
periods = 2
level = -0.3
offset = 0.02

# second start in the swapped window
[[case]]
name = "cross_busy_k2_m2"
mode = 2
harmonic = 2
periods = 2
busy_start = 400
offset_q = -0.01
tone = [[2, 0.3, 135.0]]

[[case]]
name = "cross_sweep_m4_off_period_busy"
mode = 2
sweep = true
periods = 4
start_at = 130
busy_start = 2000
offset = 0.01
offset_q = -0.02
tone = [[1, 0.2, 300.0], [2, 0.1, 75.0], [3, 0.1, 0.0]]

[[case]]
name = "cross_dc_k0_m512"
mode = 2
harmonic = 0
periods = 512
level = 0.58
offset_q = 0.005

[[case]]
name = "cross_k3_m2_off_period"
mode = 2
harmonic = 3
periods = 2
start_at = 24
tone = [[1, 0.4, 0.0], [3, 0.15, 0.0]]

# time-shared again after the dual cases
[[case]]
name = "time_shared_after_cross_k1_m2"
harmonic = 1
periods = 2
offset = 0.01
offset_q = 0.04
tone = [[1, 0.45, -20.0]]
