kind = "models"

[[corner]]
name = "tt"
params = {vhv = 9.5}

[[spec]]
name = "ron"
figure = "ron.max_ohm"
max = 400
unit = "ohm"
about = "on-resistance, worst over a 0.5 to 4.5 V signal, extracted core"

[[spec]]
name = "isolation"
figure = "isolation.iso_db"
min = 40
unit = "dB"
about = "off-isolation from bus to element for a 4 Vpp burst at 3.5 MHz, extracted core"

[[spec]]
name = "model_ron"
figure = "model.ron_error_pct"
max = 10
unit = "%"
about = "worst on-resistance error of the Verilog-A model against the transistors over the signal range"

[[spec]]
name = "rtl_failures"
figure = "rtl.failures"
max = 0
corners = ["tt"]
about = "self-checking sequencer bench failures, Icarus and Verilator"

[[spec]]
name = "flow_setup_slow"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "worst setup slack, slow corner"
