kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "rising"
about = "Values listed from least to greatest"
figure = "dc.swing_vpp"
unit = "V"
min = 1.14
max = 1.26

[[spec]]
name = "falling"
about = "Values listed from greatest to least"
figure = "ripple.ripple_mvpp"
unit = "mV"
max = 3

[[spec]]
name = "sampled"
about = "Mismatch samples at tt"
figure = "dc.levels_trimmed_pct"
unit = "%"
max = 2
corners = ["tt"]
samples = 3

[[spec]]
name = "swept"
about = "Trim and load sweep"
figure = "stability.phase_margin_deg"
unit = "deg"
min = 45
at = {iload = [0.004, 0.014], trim = [0, 16, 31]}

[[spec]]
name = "sidelobe"
about = "Side lobe of the model, with no value"
figure = "spectrum.suppression_db"
unit = "dB"
min = 20
stretch = true

[[spec]]
name = "count"
about = "Count without a unit"
figure = "prbs9.symbol_errors"
max = 0
corners = ["tt"]
