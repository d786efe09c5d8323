kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125

[[spec]]
name = "comparator_resolve"
figure = "comparator.resolve_ps"
max = 400
unit = "ps"
about = "comparator resolve time (transistors, schematic)"

[[spec]]
name = "comparator_resolve_wire2x"
figure = "comparator.resolve_ps"
max = 400
unit = "ps"
at = {wire_cmp = 2}
about = "comparator resolve time with doubled wire loads (transistors, schematic)"

[[spec]]
name = "prbs_wire2x"
figure = "lane.errors"
max = 0
at = {wire_cmp = 2}
corners = ["ss_hot"]
about = "bit errors with doubled wire loads (transistors, schematic)"

[[spec]]
name = "latch_swing"
figure = "latch.swing_mvppd"
min = 250
unit = "mVppd"
at = {temp = [-40, 125]}
corners = ["tt"]
about = "slave-latch swing at both temperature ends (transistors, schematic)"

[[spec]]
name = "timing_margin"
figure = "model.timing_margin_ui"
min = 0.25
unit = "UI"
stretch = true
about = "timing margin at 1e-12 (model)"

[[spec]]
name = "adc_noise"
figure = "noise.adc_noise_mv"
max = 1.5
unit = "mV"
about = "rms noise at the ADC input (transistors, schematic)"
