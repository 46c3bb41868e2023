# ------------------------------------------------------------------------------
# datasheet_limits.toml  specification rows for the datasheet table tests
# ------------------------------------------------------------------------------

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.7
temp    = 0

[[spec]]
name   = "dc_error_corners"
about  = "DC error, OSR 32, two points, every corner"
figure = "adc_dc.dc_error_pct"
max    = 0.4
unit   = "%"
at     = {vin_fs = [-0.9, 0.8]}

[[spec]]
name   = "pm_int_dm"
about  = "Phase margin, integrator OTA differential loop"
figure = "ota_int_loop.pm_dm_deg"
min    = 55
unit   = "deg"

[[spec]]
name    = "residue_error"
about   = "Residue error, extracted quantizer core, two samples a corner"
figure  = "quantizer_residue.residue_error_mv"
max     = 6
unit    = "mV"
samples = 2

[[spec]]
name   = "sndr_osr128"
about  = "SNDR, OSR 128, median of draws, model"
figure = "model.sndr_osr128_db"
min    = 62
unit   = "dB"
