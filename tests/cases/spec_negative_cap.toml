# Bad specification: the sampling capacitor is negative

# Every number carries its unit at the end of its key. Counts have none.
name = "sky130_100msps"

[supply]
vdd_v = 1.8
vdd_min_v = 1.62
vdd_max_v = 1.98

[temperature]
nominal_c = 27
min_c = -40
max_c = 125

# The nominal process runs at nominal supply and temperature, and every swept
# process runs at both supply extremes and both temperature extremes.
[process]
nominal = "tt"
swept = ["tt", "ss", "ff"]

[clock]
sample_rate_msps = 100
track_ns = 4.5
track_level = "high"

[input]
min_v = 0.4
max_v = 1.4
common_v = 0.9
source_ohm = 25

[load]
sample_cap_pf = -2.0

[stimulus]
sine_mhz = 49
sine_cycles = 49
record_samples = 100
warmup_cycles = 10

[mismatch]
signoff_samples = 20
datasheet_samples = 60

# Limits are in the unit that the bench prints, named by the figure's suffix
[[row]]
name = "sfdr"
figure = "dynamic.sfdr_db"
min = 60
unit = "dB"
kind = "binding"

[[row]]
name = "settling"
figure = "step.settling_pct"
max = 0.1
unit = "%"
kind = "binding"
mismatch = true

[[row]]
name = "boost_time"
figure = "step.boost_t90_ns"
max = 0.6
unit = "ns"
kind = "binding"
mismatch = true

[[row]]
name = "stress_vgs"
figure = "stress.vgs_max_v"
max = 1.98
unit = "V"
kind = "binding"

[[row]]
name = "stress_vgd"
figure = "stress.vgd_max_v"
max = 1.98
unit = "V"
kind = "binding"

[[row]]
name = "wakeup"
figure = "wakeup.error_mv"
max = 1
unit = "mV"
kind = "binding"
mismatch = true

[[row]]
name = "supply_current"
figure = "dynamic.idd_ua"
max = 500
unit = "uA"
kind = "binding"

[[row]]
name = "sfdr_stretch"
figure = "dynamic.sfdr_db"
min = 72
unit = "dB"
kind = "stretch"

[[row]]
name = "feedthrough"
figure = "hold.feedthrough_db"
max = -70
unit = "dB"
kind = "stretch"

[[row]]
name = "leakage"
figure = "powerdown.leakage_na"
max = 10
unit = "nA"
kind = "stretch"
