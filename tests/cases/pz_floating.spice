* Capacitive divider whose middle node has no DC path
vin in 0 dc 0 ac 1
c1 in out 1n
c2 out 0 1n
