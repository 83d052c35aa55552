# test case: a draft table (not fixed), every limit at its source figure, with a min row: valid
# The brief's table for ssls (the brief of 2026-12-16), as data.
#
# `brief` is the brief's own figure, `limit` the one in force. A limit may change once, at the first
# milestone, from hand analysis, by a factor of 2 at most (6 dB, 10 degrees of phase), with the reason
# in `revision`; the brief's figure stays printed beside it. Units are SI. `sense` = "max": the figure
# must not exceed the limit; "min": it must not fall below it. Binding rows gate; stretch rows are
# measured and printed and gate nothing. A binding row not yet met (or not yet benched) stands in
# open_figures.toml.

[conditions]
vddh = 1.8          # V, the output domain ("a 1.8 V VDDH domain")
vddl = 1.2          # V, the input domain ("IN from a 1.2 V domain")
temp_min = -40      # C
temp_max = 125      # C
revision_factor = 2 # largest allowed limit revision
logic_low = 0.1     # fraction of VDDH that counts as "held low" (the brief gives no voltage)

# Corners of the short form that CI runs on every landing: typical and the extremes of the
# temperature range, plus fs (fast pfet, slow nfet in the combined models, measured - KIT_NOTES),
# where MN3 is weakest against the MP1 pull-up: the hardest case of the falling edge.
[ci]
corners = [["tt", 27], ["ss", -40], ["ff", 125], ["fs", -40]]

# Corners of the full run (make ssls): every process corner at both ends of the range and typical.
[full]
corners = [["tt", -40], ["tt", 27], ["tt", 125], ["ss", -40], ["ss", 125], ["ff", -40], ["ff", 125],
           ["sf", -40], ["sf", 125], ["fs", -40], ["fs", 125]]

[[rows]]
id = "delay"
kind = "binding"
text = "each edge delay of 1 ns or less into 20 fF at VDDL 1.2 V"
figure = "50 % of IN to 50 % of OUT, rising and falling edge"
sense = "max"
unit = "s"
brief = 1e-9
limit = 1e-9
revision = ""
load = 20e-15
vddl = [1.2]
bench = "delay"

[[rows]]
id = "static_current"
kind = "binding"
text = "static VDDH current of 100 nA or less in either state at 125 C"
figure = "VDDH supply current with IN settled high, and settled low"
sense = "max"
unit = "A"
brief = 100e-9
limit = 100e-9
revision = ""
temp = 125
vddl = [1.2]
bench = ""

[[rows]]
id = "input_current"
kind = "binding"
text = "input pin current of 100 nA or less once IN has settled, in either state"
figure = "current into IN with IN settled high, and settled low"
sense = "max"
unit = "A"
brief = 100e-9
limit = 100e-9
revision = ""
vddl = [1.2]
bench = ""

[[rows]]
id = "pattern"
kind = "binding"
text = "a correct 100 Mb/s pattern with VDDL swept from 1.2 to 1.8 V"
figure = "bit errors of OUT against IN"
sense = "max"
unit = "bit errors"
brief = 0
limit = 0
revision = ""
rate = 100e6
vddl = [1.2, 1.8]
bench = ""

[[rows]]
id = "powerup"
kind = "binding"
text = "OUT held low during a 10 us VDDH ramp with IN low"
figure = "highest OUT during the ramp"
sense = "max"
unit = "V"
# The brief says "held low" and gives no voltage: a logic low is taken as at most 10 % of VDDH.
brief_text = "held low"
limit = 0.18
revision = ""
ramp = 10e-6
bench = ""

[[rows]]
id = "hold"
kind = "binding"
text = "OUT held low through 100 us with IN low at 125 C, with the next rising edge still passing"
figure = "highest OUT over 100 us with IN low; then the rising delay"
sense = "max"
unit = "V"
brief_text = "held low"  # as in the powerup row: at most 10 % of VDDH
limit = 0.18
revision = ""
duration = 100e-6
temp = 125
bench = ""

[[rows]]
id = "vddl_1v0"
kind = "stretch"
text = "VDDL down to 1.0 V"
figure = "edge delays into 20 fF at VDDL 1.0 V, held against the delay limit"
sense = "max"
unit = "s"
brief = 1e-9
limit = 1e-9
revision = ""
load = 20e-15
vddl = [1.0]
bench = "delay"

[[rows]]
id = "dcd"
kind = "stretch"
text = "duty-cycle distortion"
figure = "rising delay minus falling delay (the brief sets no figure)"
sense = "none"
unit = "s"
revision = ""
bench = ""

[[rows]]
id = "out_high"
kind = "stretch"
text = "OUT's high level (a min row of this test case, so that the checker's senses are tested both ways)"
figure = "OUT with IN settled high"
sense = "min"
unit = "V"
brief = 1.62
limit = 1.62
revision = ""
bench = ""
