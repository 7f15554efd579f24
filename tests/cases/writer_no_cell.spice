* Template without a cell
.param vdd=1.8

vsupply vdd 0 {vdd}
r1 vdd 0 1k

.control
op
print v(out)
.endc

.end
