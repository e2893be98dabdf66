# A row whose figure has lost its quotes
[[spec]]
name   = "mirror_ratio"
figure = mirror.ratio_error_percent
max    = 1
