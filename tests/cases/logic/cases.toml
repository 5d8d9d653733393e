# SYNTHETIC CORNERS
# Typed figures for model.decision.synthetic (volts at the slicer input, UI, codes), used until
# the block runs give a LaneParams file per corner. A case starts from its corner's figures and
# overrides the ones it names. match_shp is a branch index (shp[1:0]); the node level shp[2]
# follows the trim and DRV_Z, which stays at its reset value 8 unless a case names drv_z.
[corner.tt]
far_main = 0.2
echo_pp = 0.7
fe_gain = 1.4
dac_step = 3.3e-3
rep_step = 0.022
match_trim = 17.3
match_shp = 1.5
offset_e = 12e-3
offset_o = -7e-3

# slow, hot: less gain, a coarser DAC step, the replica's time constant x1.23
[corner.ss_hot]
far_main = 0.16
echo_pp = 0.6
fe_gain = 1.2
dac_step = 4.0e-3
rep_step = 0.025
match_trim = 20.2
match_shp = 0.43
offset_e = -20e-3
offset_o = 15e-3

# fast, cold: FE gain 2 with a 2.67 mV DAC step, the replica's time constant x0.80
[corner.ff_cold]
far_main = 0.28
echo_pp = 1.0
fe_gain = 2.0
dac_step = 2.67e-3
rep_step = 0.020
match_trim = 12.6
match_shp = 2.61
offset_e = 30e-3
offset_o = -25e-3

# ---- calibration of one end, far end parked mid ---------------------------------------------
[[case]]
name = "cal_tt"
kind = "calibrate"
corner = "tt"

[[case]]
name = "cal_ss_hot"
kind = "calibrate"
corner = "ss_hot"

[[case]]
name = "cal_ff_cold"
kind = "calibrate"
corner = "ff_cold"

# a replica needing +45 % and one needing -45 % of nominal strength
[[case]]
name = "unmatchable_strong"
kind = "calibrate"
corner = "tt"
figures = {match_trim = 36.5}
expect = "echo_timeout"

[[case]]
name = "unmatchable_weak"
kind = "calibrate"
corner = "tt"
figures = {match_trim = -4.5}
expect = "echo_timeout"

# The flag at a branch end reads the residual in steps of c1 - c0 over one trim code, so these
# cases give the replica the share step of the block runs (0.8 % a code) rather than the
# conductance step. A branch end flags only with the residual past the echo budget, and each
# case checks in the model that its figures put the residual where its name says.

# the echo's time constant 0.78 times the lowest branch's, with a large slow part
[[case]]
name = "shape_beyond_trim"
kind = "calibrate"
corner = "tt"
figures = {match_shp = -1.29, slow_part = 0.5, rep_step = 0.008}
expect = "echo_timeout"
budget = "over"

# the same time constant with the usual slow part: within the budget, so no flag
[[case]]
name = "shape_beyond_trim_within_budget"
kind = "calibrate"
corner = "tt"
figures = {match_shp = -1.29, rep_step = 0.008}
budget = "within"

# a fast slow part: past the budget near the echo's crossing, small by the early positions
[[case]]
name = "shape_end_residual_at_crossing"
kind = "calibrate"
corner = "tt"
phase = 0.5
figures = {match_shp = -2.57, tau_channel = 0.25, slow_part = 0.5, rep_step = 0.008}
expect = "echo_timeout"
offsets = "trimmed"
budget = "over"

[[case]]
name = "partner_parked_low"
kind = "calibrate"
corner = "tt"
far = "low"
expect = "echo_timeout"

[[case]]
name = "partner_clock_missing"
kind = "calibrate"
corner = "tt"
forward = false
expect = "echo_timeout"

# start mismatch swept across one trim code: no flag may rise
[[case]]
name = "mismatch_16p00"
kind = "calibrate"
corner = "tt"
figures = {match_trim = 16.0}

[[case]]
name = "mismatch_16p25"
kind = "calibrate"
corner = "tt"
figures = {match_trim = 16.25}

[[case]]
name = "mismatch_16p50"
kind = "calibrate"
corner = "tt"
figures = {match_trim = 16.5}

[[case]]
name = "mismatch_16p75"
kind = "calibrate"
corner = "tt"
figures = {match_trim = 16.75}

[[case]]
name = "mismatch_17p00"
kind = "calibrate"
corner = "tt"
figures = {match_trim = 17.0}

# A replica matched exactly on a trim code, read without noise: c1 - c0 is exactly zero there
# in both strength runs, and the shape loop ends at branch index 0 within the echo budget. A
# zero is no sign change, so each run must step one code past it to give the budget its step;
# the zero sits on the reset code (the first reading of both runs), on a code the first run
# steps to, and on the last code.
[[case]]
name = "zero_on_start_code"
kind = "calibrate"
corner = "tt"
noise = 0.0
figures = {match_trim = 16.0, match_shp = -1.29, rep_step = 0.008}
budget = "within"
zero_kept = true

[[case]]
name = "zero_after_steps"
kind = "calibrate"
corner = "tt"
noise = 0.0
figures = {match_trim = 17.0, match_shp = -1.29, rep_step = 0.008}
budget = "within"
zero_kept = true

[[case]]
name = "zero_on_last_code"
kind = "calibrate"
corner = "tt"
noise = 0.0
figures = {match_trim = 31.0, match_shp = -1.29, rep_step = 0.008}
budget = "within"
zero_kept = true

# the same with the front end's noise: this draw read zero at the end of both runs on the
# sequencer that ended a run on a zero
[[case]]
name = "zero_with_noise"
kind = "calibrate"
corner = "tt"
seed = 124
figures = {match_trim = 16.9, match_shp = -1.29, rep_step = 0.008}
budget = "within"

# own-edge phase with the echo's time constant on either side of the start index (2)
[[case]]
name = "phase_0p00_tau_low"
kind = "calibrate"
corner = "tt"
phase = 0.0
figures = {match_shp = 0.6}

[[case]]
name = "phase_0p00_tau_high"
kind = "calibrate"
corner = "tt"
phase = 0.0
figures = {match_shp = 2.6}

[[case]]
name = "phase_0p10_tau_low"
kind = "calibrate"
corner = "tt"
phase = 0.1
figures = {match_shp = 0.6}

[[case]]
name = "phase_0p10_tau_high"
kind = "calibrate"
corner = "tt"
phase = 0.1
figures = {match_shp = 2.6}

[[case]]
name = "phase_0p25_tau_low"
kind = "calibrate"
corner = "tt"
phase = 0.25
figures = {match_shp = 0.6}

[[case]]
name = "phase_0p25_tau_high"
kind = "calibrate"
corner = "tt"
phase = 0.25
figures = {match_shp = 2.6}

[[case]]
name = "phase_0p50_tau_low"
kind = "calibrate"
corner = "tt"
phase = 0.5
figures = {match_shp = 0.6}

[[case]]
name = "phase_0p50_tau_high"
kind = "calibrate"
corner = "tt"
phase = 0.5
figures = {match_shp = 2.6}

[[case]]
name = "phase_0p90_tau_low"
kind = "calibrate"
corner = "tt"
phase = 0.9
figures = {match_shp = 0.6}

[[case]]
name = "phase_0p90_tau_high"
kind = "calibrate"
corner = "tt"
phase = 0.9
figures = {match_shp = 2.6}

# where own edges fall in the received words: own latency 8 + rotation UI
[[case]]
name = "rotation_0"
kind = "calibrate"
corner = "tt"
rotation = 0

[[case]]
name = "rotation_1"
kind = "calibrate"
corner = "tt"
rotation = 1

[[case]]
name = "rotation_2"
kind = "calibrate"
corner = "tt"
rotation = 2

[[case]]
name = "rotation_3"
kind = "calibrate"
corner = "tt"
rotation = 3

[[case]]
name = "rotation_4"
kind = "calibrate"
corner = "tt"
rotation = 4

[[case]]
name = "rotation_5"
kind = "calibrate"
corner = "tt"
rotation = 5

[[case]]
name = "rotation_6"
kind = "calibrate"
corner = "tt"
rotation = 6

[[case]]
name = "rotation_7"
kind = "calibrate"
corner = "tt"
rotation = 7

# two neighbours sending the calibration pattern with their own seeds
[[case]]
name = "neighbours_same_pattern"
kind = "calibrate"
corner = "tt"
neighbours = [0x11, 0x6C]
figures = {next_pp = 30e-3}

# the shape matches on the last branch index
[[case]]
name = "shape_on_last_code"
kind = "calibrate"
corner = "tt"
figures = {match_shp = 3.0}

# a branch end past the budget: the flag stays up and the offsets are still trimmed
[[case]]
name = "offsets_after_shape_flag"
kind = "calibrate"
corner = "tt"
figures = {match_shp = -1.29, slow_part = 0.5, rep_step = 0.008}
expect = "echo_timeout"
offsets = "trimmed"
budget = "over"

# a strength end with both static thresholds saturated: the offset step flags and keeps its codes
[[case]]
name = "offsets_held_when_saturated"
kind = "calibrate"
corner = "tt"
figures = {match_trim = -4.5}
expect = "echo_timeout"
offsets = "held"

# ---- calibration on the model's block-run parameters ----------------------------------------
# params_CORNER.json are LaneParams that model/bench.py writes from the model's transistor block
# runs at one corner (their first key says so). These copies come from the model bench's
# schematic runs (`signoff sim CONFIG model --corner CORNER`) on the circuits of commit 0074360,
# whose decks park the partner's txdrv mid as the far end. Each file's drv_z_code is written to
# DRV_Z before the turn.
# Each case calibrates at the worst of the lane's 16 phases (the lowest echo rejection after the
# model's own search, model.codes) and at 5/16 and 11/16 UI from it. The model's rejection at
# the RTL's codes must meet the echo budget, and echo_timeout must be up exactly where it does
# not. With shape_as_search the RTL's branch index must also be the search's, which holds the
# order of the four swings in the shape loop. At ss_hot the RTL's first strength run ends one trim
# code above the search's, so its branch index can differ there and the case leaves it out.
[[case]]
name = "block_tt"
kind = "block_params"
params = "params_tt.json"
phase_shifts = [0.0, 0.3125, 0.6875]
shape_as_search = true

[[case]]
name = "block_ss_hot"
kind = "block_params"
params = "params_ss_hot.json"
phase_shifts = [0.0, 0.3125, 0.6875]

[[case]]
name = "block_ff_cold"
kind = "block_params"
params = "params_ff_cold.json"
phase_shifts = [0.0, 0.3125, 0.6875]
shape_as_search = true

# ---- per-lane seeds ---------------------------------------------------------------------------
# two lane instances with their own lane_seed straps: each seed register resets to its strap
# and each end's calibration pattern follows its own seed
[[case]]
name = "seeds_per_lane"
kind = "seeds"
corner = "tt"

# ---- two RTL ends taking turns on one wire, then PRBS7 and host words both ways -----
[[case]]
name = "two_ends_take_turns"
kind = "two_ends"
corner = "tt"
figures_b = {match_trim = 15.4, match_shp = 1.8, offset_e = -9e-3, offset_o = 18e-3}

# ---- data path ---------------------------------------------------------------------------------
# ck200_rx at 8 phases to the word clock, >= 1000 PRBS7 words each after lock
[[case]]
name = "buffer_phases"
kind = "data"
corner = "tt"
rx_phases = [0, 1, 2, 3, 4, 5, 6, 7]
words = 1000

[[case]]
name = "half_speed"
kind = "data"
corner = "tt"
half = true
rx_phases = [3]
words = 500

# single-bit errors on the received bits after lock, counted exactly
[[case]]
name = "prbs_errors_counted"
kind = "data"
corner = "tt"
rx_phases = [5]
words = 400
errors = 25

# ck200_rx loses two cycles after lock: the flag must rise (and the words lost show as errors)
[[case]]
name = "buffer_flag_on_slip"
kind = "data"
corner = "tt"
rx_phases = [2]
words = 100
slip_ps = 10000

# idle lengths: the partner's clock returns 0..7 ck200 cycles after the wake
[[case]]
name = "idle_spacings"
kind = "wake"
corner = "tt"
idle_words = 120
clock_late = [0, 1, 2, 3, 4, 5, 6, 7]

# word rotation before and after each wake, all 16 on each side
[[case]]
name = "rotation_across_wake"
kind = "wake"
corner = "tt"
idle_words = 60
rotations = [0, 7, 14, 5, 12, 3, 10, 1, 8, 15, 6, 13, 4, 11, 2, 9, 0]

[[case]]
name = "half_speed_wake"
kind = "wake"
corner = "tt"
half = true
idle_words = 80
rotations = [3, 12, 6]

# ---- wake of two RTL ends ---------------------------------------------------------------------
# Both ends leave idle in the same word clock unless a case names a skew, and each receiver's
# output is invalid until the block runs' slowest settling times (ss_hot, doc/wake.md) have
# passed. Each wake is counted from the idle exit to the first error-free aligned word. The idle
# lengths step the stopped ck200_rx cycles through all eight buffer positions.
[[case]]
name = "wake_ends_full"
kind = "wake_ends"
corner = "tt"
fe_settle_ns = 24.2
ck_settle_ns = 11.4
spacings = 8

# both turns at 1.6 Gb/s, then every wake at 0.8 Gb/s with no new turn (DR-7)
[[case]]
name = "wake_ends_half_trained"
kind = "wake_ends"
corner = "ss_hot"
train = "turns"
half = true
fe_settle_ns = 24.2
ck_settle_ns = 11.4
spacings = 8

# one end leaves idle 6 word clocks before the other, then after it
[[case]]
name = "wake_ends_skewed"
kind = "wake_ends"
corner = "tt"
fe_settle_ns = 24.2
ck_settle_ns = 11.4
skews = [6, -6]

[[case]]
name = "wake_ends_skewed_half"
kind = "wake_ends"
corner = "ff_cold"
half = true
fe_settle_ns = 24.2
ck_settle_ns = 11.4
skews = [6, -6]

# the partner stays in data and never sends a marker: no alignment and no word
[[case]]
name = "wake_no_marker"
kind = "wake_ends"
corner = "tt"
partner = "stays"
fe_settle_ns = 24.2
ck_settle_ns = 11.4
watch_words = 512

# ---- more calibration cases --------------------------------------------------------------
# ck200_rx stops for 20 cycles during the shape step and returns with the own echo 3 UI later:
# the edge positions are learnt again
[[case]]
name = "relearn_after_buffer_reset"
kind = "calibrate"
corner = "tt"
rotation = 2
rotation_after = 5

# the replica needs +23 %: at the start code both thresholds saturate at opposite ends and the
# loop steps on while c1 - c0 keeps its sign
[[case]]
name = "saturated_start"
kind = "calibrate"
corner = "tt"
figures = {match_trim = 26.5}

# node level on either side of a scale of 0.272: trim 23 at DRV_Z 8 is 52 / 188 legs (0.277)
# and trim 22 is 51 / 188 (0.271); trim 14 at DRV_Z 2 is 43 / 158 (0.272 and a little more)
[[case]]
name = "node_level_large"
kind = "calibrate"
corner = "tt"
figures = {match_trim = 23.0}
node_level = 1

[[case]]
name = "node_level_small"
kind = "calibrate"
corner = "tt"
figures = {match_trim = 22.0}
node_level = 0

[[case]]
name = "node_level_at_drv_z_2"
kind = "calibrate"
corner = "tt"
figures = {match_trim = 14.0, drv_z = 2}
node_level = 1
