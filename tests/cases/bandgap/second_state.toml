# Bandgap second state: the project's configuration with the corner where the cell leaves its working point
# At sf process with low resistance and 3.0 V, code 1101 leaves its 27 °C point in the temperature
# sweep for a state with both NPNs saturated (doc/bandgap.rst, Working point), and code 1110 stays on
# the working point. tests/test_bandgap_second_state.py runs it outside CI (pytest -m case), or run:
#   signoff sim tests/cases/bandgap/second_state.toml tc_second_state --corner sf_low --schematic
include = "signoff/bandgap.toml"

[[corner]]
name = "sf_low"
process = "sf"
vdd = 3.0
temp = 27
res = "low"
cap = "low"

[[bench]]
name = "tc_second_state"
deck = "benches/bandgap/tc_second_state.sp"
minutes = 30
