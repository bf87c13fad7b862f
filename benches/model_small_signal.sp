mesrx model parameters from small-signal runs, lo frozen
.include @HEADER@
.include @NETLIST@
.include @FIXTURE@
.include @WIRES@

* rf source, lo and if test currents; each ac run turns one of them on
vrf rfsrc 0 dc 0 ac 1
rrf rfsrc rfin 50
ilo lo_inn lo_inp dc 0 ac 0
iif ifx ifxn dc 0 ac 0

* lo tank probe, the common mode of lop and lon, and a test current into lop
elop locm lohalf lop 0 0.5
elon lohalf 0 lon 0 0.5
itank 0 lop dc 0 ac 0

* lone resistor for the noise check of the kit's resistor models, its value read at 1 na
vcheck check_in 0 dc 1 ac 1
rcheck_source check_in check_out 1e9
xrcheck check_out 0 0 rppd w=0.5u l=7.7u

.control
set num_threads=1

* rf noise at q3's collector, pair frozen at its crossing, each device on its own line
echo "section rf_noise"
noise v(xmix.x) vrf lin 3 @RF_LOW@ @RF_HIGH@ 1
setplot noise2
print all
destroy all

* lo path noise at the tank near the lo, as a current into lop
echo "section lo_noise"
noise v(locm) itank lin 3 @RF_LOW@ @RF_HIGH@ 1
setplot noise2
print inoise_total
destroy all

* if noise over the if band
echo "section if_noise"
noise v(ifp,ifn) iif lin 50 @IF_LOW@ @IF_HIGH@ 1
setplot noise2
print all
destroy all

* resistor check
echo "section resistor"
op
print v(check_out)
destroy all
noise v(check_out) vcheck lin 1 1e6 1e6
print onoise_spectrum
destroy all

* lo leakage back to rf1
echo "section lo_ac"
alter @vrf[acmag] = 0
alter @ilo[acmag] = 1
ac lin 1 @FLO@ @FLO@
print v(rf1) v(xmix.bp) v(xmix.bn)
destroy all

* if path from the pair's collectors
echo "section if_ac"
alter @ilo[acmag] = 0
alter @iif[acmag] = 1
ac dec 20 1e3 3e9
write @IFAC@ v(ifx) v(ifxn) v(ifp) v(ifn)
.endc
.end
