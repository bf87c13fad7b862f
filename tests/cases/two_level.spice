* two-level netlist for the flattening test
.subckt pair a b tail bias gnd
xqa a bias tail gnd npn13G2 Nx=1
xqb b bias
+ tail gnd npn13G2 Nx=1 $ continued line
xr tail gnd gnd rppd w=1u l=2u
.ends pair

.subckt amp in out vcc gnd
xp out node in in gnd pair
xqf vcc node out gnd npn13G2 Nx=2
.ends amp
