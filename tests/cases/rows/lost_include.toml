# A configuration that includes a limits file that is not there
include = "tests/cases/rows/nosuch.limits.toml"

[[spec]]
name   = "mirror_pmos_mismatch"
figure = "mirror.ratio_pmos_percent"
max    = 1.5
