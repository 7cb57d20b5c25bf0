# Signoff configuration for the header comparison of tests/test_char_header.py
include = "signoff/neuron.limits.toml"
name = "mim_charge"

[[cell]]
name = "mim_22u"
layout = ""
schematic = "tests/cases/mim_22u.spice"

[[bench]]
name = "mim"
deck = "tests/cases/mim_charge.sp"
