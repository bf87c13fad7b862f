mesrx lna first stage loaded by the merged stage
.include $ROOT/benches/stage1_fixture.inc

* A 1 tohm shunt on every node lets the channel find its operating point at
* fast_cold, where gmin and source stepping otherwise stopped at an rhigh of the
* test block.
.options rshunt=1e12

* ports at the rf input and at the stage-1 output
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
cblock p2 rf1 100p

.control
set num_threads=1
sp dec 40 1e9 120e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - abs(s_1_1)^2 - abs(s_2_2)^2 + abs(delta)^2) / (2*abs(s_1_2*s_2_1))
let kmin = vecmin(k)
let deltamax = vecmax(abs(delta))
echo "rollett_k_min = $&kmin"
echo "delta_max = $&deltamax"
.endc
.end
