mesrx if path response
.include $ROOT/benches/stage1_fixture.inc

* A 1 tohm shunt on every node lets the channel find its operating point at
* fast_cold, where gmin and source stepping otherwise stopped at an rhigh of the
* test block.
.options rshunt=1e12

* rf input terminated, test current into the pair collectors
rrf rfin 0 50
iif ifx ifxn dc 0 ac 1m

.control
set num_threads=1
ac dec 20 1e3 1e9
let h = db(v(ifp)-v(ifn))
meas ac hdc find h at=1e3
meas ac h50 find h at=50e6
let dev = abs(h50 - hdc)
echo "deviation_50mhz_db = $&dev"
meas ac f3db when h=hdc-3 fall=1
echo "if_pole_hz = $&f3db"
.endc
.end
