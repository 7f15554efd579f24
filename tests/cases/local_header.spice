* Temperature of the macromodel runs
.temp 27
