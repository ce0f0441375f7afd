kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 2.375
temp = 85

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 2.375
temp = -20

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 2.625
temp = -20

[[spec]]
name = "s21_min"
figure = "sp.s21_min_db"
min = 8
unit = "dB"
about = "lowest S21 from 3.1 to 10.6 GHz, after the trim search; extracted core"

[[spec]]
name = "vce_max"
figure = "vce.vce_max_v"
max = 1.5
unit = "V"
at = {vdd = 2.625}
about = "highest collector-emitter voltage of any HBT"

[[spec]]
name = "trim_error"
figure = "trim.err_pct"
max = 5
unit = "%"
samples = 2
corners = ["tt", "ss_hot", "ss_cold", "ff_cold"]
about = "trimmed replica error"

[[spec]]
name = "power"
figure = "power.p_total_mw"
max = 45
unit = "mW"
corners = ["tt"]
about = "power from both supplies after trim"

[[spec]]
name = "model_s21"
figure = "model.s21_error_db"
max = 0.5
unit = "dB"
about = "model against transistors"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "failed checks of the logic testbench"

[[spec]]
name = "flow_violations"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
about = "violations left by the stock OpenROAD flow after detailed routing"

[[spec]]
name = "bypass_s21_min"
figure = "bypass_sp.s21_min_db"
min = -13
unit = "dB"
about = "lowest S21 from 3.1 to 10.6 GHz in bypass"
