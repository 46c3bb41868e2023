kind = "models"
kit  = "sky130"

[[corner]]
name    = "ff_hot_lowv"
process = "ff"
vdd     = 1.7
temp    = 70
res     = "low"
cap     = "low"

[[corner]]
name    = "ss_hot_lowpass"
process = "ss"
vdd     = 1.7
temp    = 70
res     = "low"
cap     = "low"

[spice]
options = "num_threads=1"

[library]
cells     = ["mahix_tgate", "mahix_quantizer"]
schematic = "analog/{cell}.sp"

[[cell]]
name      = "mahix_quantizer"
schematic = ["analog/mahix_quantizer.sp", "analog/mahix_comparator.sp"]

[[bench]]
name = "quantizer_residue"
deck = "benches/quantizer_residue.sp"
post = "python3 -m mahix.residue"

[[spec]]
name   = "dc_error_corners"
about  = "DC error, two points"
figure = "adc_dc.dc_error_pct"
max    = 0.4
unit   = "%"
at     = {vin_fs = [-0.9, 0.8]}

[[spec]]
name   = "residue_error"
about  = "Residue error, nominal devices"
figure = "quantizer_residue.residue_error_mv"
max    = 6
unit   = "mV"
