* RC low-pass with one pole at 1e6 rad/s
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
