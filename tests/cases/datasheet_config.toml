# ------------------------------------------------------------------------------
# datasheet_config.toml  configuration for the datasheet table tests
# ------------------------------------------------------------------------------

include = "tests/cases/datasheet_limits.toml"

[[spec]]
name   = "adder_settling"
about  = "Adder settling at the top-plate opening"
figure = "ota_add_loop.settle_error_pct"
max    = 0.5
unit   = "%"
