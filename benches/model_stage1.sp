mesrx model: stage 1 alone as a two-port, lo frozen
.include @HEADER@
.include @NETLIST@
.include @BLOCKS@
.include @WIRES@

* ports at the rf input and at stage 1's own output; rf1 terminated
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
cblock p2 s1out 100p
rterm rf1 0 50

.control
set num_threads=1
sp lin 29 57e9 64e9
write @RAW@ s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
