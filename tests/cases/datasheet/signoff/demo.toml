# Datasheet test configuration: own rows
include = "tests/cases/datasheet/signoff/demo.limits.toml"

[[spec]]
name = "stress_wake"
figure = "stress.worst_v_wake"
max = 1.95
unit = "V"
at = {vdd = 3.6}

[[spec]]
name = "stress_ramp_pd"
figure = "stress.worst_v_ramp_pd"
max = 1.95
unit = "V"
at = {vdd = 3.6}

[[spec]]
name = "stress_vddl_absent"
figure = "stress.worst_v_vddl_absent"
max = 1.95
unit = "V"
at = {vdd = 3.6}

[[spec]]
name = "stress_vddl_loss"
figure = "vddl_loss.worst_v_loss"
max = 1.95
unit = "V"
at = {vdd = [3.0, 3.3]}

[[spec]]
name = "stress_dc"
figure = "stress.worst_v_dc"
max = 1.95
unit = "V"
at = {vdd = 3.6}

[[spec]]
name = "stress_dc_ends"
figure = "stress.worst_v_dc"
max = 1.95
unit = "V"
at = {vdd = 3.6, temp = [-40, 125]}
