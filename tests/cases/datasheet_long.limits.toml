# ------------------------------------------------------------------------------
# datasheet_long.limits.toml  project rows included ahead of the limits
# ------------------------------------------------------------------------------

[[spec]]
name    = "model_codes_agree"
about   = "Codes of the model equal to those of the transistors"
figure  = "model.codes_agree"
corners = ["tt"]
stretch = true
reason  = "no limit"
