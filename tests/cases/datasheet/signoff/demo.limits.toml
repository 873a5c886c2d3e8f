# Datasheet test configuration: corners and rows
kind = "models"
kit = "sky130"

[[corner]]
name = "tt_27C_3v3"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_n40C_3v0"
process = "ss"
vdd = 3.0
temp = -40

[[corner]]
name = "ff_125C_3v6"
process = "ff"
vdd = 3.6
temp = 125

[[spec]]
name = "trim_error"
about = "Error after one-point trim"
figure = "trim.error_c"
max = 3.5
unit = "C"
at = {temp = 27}

[[spec]]
name = "trim_error_mc"
about = "Error after one-point trim, mismatch samples"
figure = "trim.error_c"
max = 3.5
unit = "C"
at = {temp = 27}
samples = 2

[[spec]]
name = "trim_error_stretch"
figure = "trim.error_c"
max = 2.0
unit = "C"
stretch = true

[[spec]]
name = "core_pm_ends"
about = "Core loop phase margin at -40 and 125 C"
figure = "stability.core_pm_deg"
min = 55
unit = "deg"
at = {temp = [-40, 125]}

[[spec]]
name = "line_ends"
about = "Output change over supply at -40 and 125 C"
figure = "supply.dvout_mv"
max = 3.0
unit = "mV"
at = {temp = [-40, 125]}

[[spec]]
name = "vptat"
about = "Core output within the trim range"
figure = "core.vptat_v"
min = 0.8
max = 1.0
unit = "V"
at = {temp = [-40, 125]}

[[spec]]
name = "model"
about = "Model against transistors"
figure = "model.agree_mv"
max = 1.8
unit = "mV"
