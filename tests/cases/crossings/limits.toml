kind = "models"
kit  = "sky130"

[[spec]]
name   = "dc_error_corners"
about  = "DC error, OSR 32, -0.9 and 0.8 of full scale, every corner"
figure = "adc_dc.dc_error_pct"
max    = 0.4
unit   = "%"
at     = {vin_fs = [-0.9, 0.8]}

[[spec]]
name    = "residue_error"
about   = "Residue error, every corner with 20 mismatch samples"
figure  = "quantizer_residue.residue_error_mv"
max     = 6
unit    = "mV"
samples = 20
