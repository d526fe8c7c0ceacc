# A few rows of each kind for the datasheet tests; the figures in report.json and
# spec/values.csv are made up for the tests and come from no run of the lane.

[[spec]]
name = "prbs_tt"
figure = "lane16.errors"
max = 0
unit = "bits"
corners = ["tt"]

[[spec]]
name = "summer_eye_height"
figure = "lane16.eye_height_mv"
min = 40
unit = "mVppd"
corners = ["ss"]

[[spec]]
name = "summer_eye_height_wire2x"
figure = "lane16.eye_height_mv"
min = 40
unit = "mVppd"
corners = ["ss"]
at = { wscale = 2 }

[[spec]]
name = "energy"
figure = "lane16.energy_pj_per_bit"
max = 1.6
unit = "pJ/bit"
corners = ["tt"]

[[spec]]
name = "delay_step_max"
figure = "delay.step_max_ps"
max = 6
unit = "ps"
corners = ["ss"]

[[spec]]
name = "interpolator_codes"
figure = "pi.codes_per_turn"
min = 64
max = 64
unit = "codes"
corners = ["ss"]

[[spec]]
name = "slicer_offset_before_trim"
figure = "slicer.offset_before_mv"
stretch = true
unit = "mV"

[[spec]]
name = "ctle_peaking"
figure = "ctle.peaking_db"
min = 12
unit = "dB"
corners = ["ss"]
stretch = true

[[spec]]
name = "summer_dac_margin"
figure = "ctle.summer_dac_margin_min_mv"
min = 30
unit = "mV"
corners = ["ss", "ff"]

[[spec]]
name = "stat_eye_height_long"
figure = "model.eye_height_16db_mv"
min = 25
unit = "mV"
corners = ["ss"]

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "tests"
corners = ["tt"]

[[spec]]
name = "flow_route"
figure = "flow.route_violations"
max = 0
unit = "violations"
corners = ["tt"]
