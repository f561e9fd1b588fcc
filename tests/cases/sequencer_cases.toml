# Cases of the sequencer bench. Each tone entry is [k, A_k in Vref, phi_k in degrees at the
# window's first sample], level is the DC level B in Vref and offset the modulator's own input
# offset in DAC steps a sample. start_at is the sample count (mod 144) on which start is seen,
# and busy_start the number of clocks after it at which a second start, with other settings,
# must be ignored.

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
