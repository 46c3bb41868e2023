include = "limits.toml"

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
