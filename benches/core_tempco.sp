doric-ref core tap voltage against temperature at mid code
.include header.sp
.include build/xschem/doric_startup.spice
.include build/xschem/doric_core.spice
.include build/xschem/doric_ota.spice
.include build/xschem/doric_trim.spice
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}
xstartup vdd 0 vpg ready enable vdrv doric_startup
renable vdd enable 1k
xcore vdd 0 vpg vdrv ina inb top bot ibias doric_core
xota vdd 0 ina inb vdrv vpg doric_ota
xtrim vdd 0 top bot tap trim0 trim1 trim2 trim3 trim4 doric_trim

* CODE 16
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k

* BUFFER BIAS INPUT
* A diode-connected NMOS takes the core's ibias current in place of the buffer.
xbias ibias ibias 0 0 sg13_hv_nmos w=4u l=10u ng=1 m=1

.control
dc temp -40 125 1
let slope = deriv(v(tap))
meas dc vtap_m40_v find v(tap) at=-40
meas dc vtap_27_v find v(tap) at=27
meas dc vtap_125_v find v(tap) at=125
meas dc vtap_max_v max v(tap)
meas dc vtap_min_v min v(tap)
meas dc slope_27 find slope at=27
let slope_uv = slope_27 * 1e6
let bow_mv = (vtap_max_v - vtap_min_v) * 1e3
echo "tap_slope_27_uv_per_k = $&slope_uv"
echo "tap_bow_mv = $&bow_mv"
.endc
.end
