* vco start-up: EN_OSC edge from a kit buffer, the tank inductors, the buffer inputs as the load

* By hand, at 27 C from the project's root with the kit's .spiceinit: ngspice benches/vco_start.sp.
* signoff drops the models, the parameters and the cells below and sets the corner's own. It
* includes ind, the core and match itself ([spice] include), so ngspice ignores the second copy.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/vco.sp
.include ../cells/ind.sp
.include ../cells/hak24e_core.sp
.include ../cells/bias.sp
.include ../cells/buffer.sp
.include ../cells/pa_switch.sp
.include ../cells/match.sp
.param vdd=1.2 vddpa=0.36
.options reltol=1e-4 method=trap

* supplies through 0.1 ohm; the logic pins come from kit buffers on VDD
vdds vdds 0 {vdd}
rdd vdds vdd 0.1
vpas vpas 0 {vddpa}
rpa vpas vddpa 0.1
vlogic vlogic 0 {vdd}

* EN_OSC rises at 0.3 ns, band code 3, VTUNE 0.6 V through 10 kohm
ven en_osc_in 0 pwl(0 0 0.3n 0 0.32n {vdd})
xdrive_en en_osc en_osc_in vlogic 0 sg13g2_buf_4
vb2 b2_in 0 0
xdrive_b2 b2 b2_in vlogic 0 sg13g2_buf_4
vb1 b1_in 0 {vdd}
xdrive_b1 b1 b1_in vlogic 0 sg13g2_buf_4
vb0 b0_in 0 {vdd}
xdrive_b0 b0 b0_in vlogic 0 sg13g2_buf_4
vtunes vtunes 0 0.6
rtune vtunes vtune 10k

* the oscillator and its tank inductors, with the top level's values and wire loads
xvco vdd 0 vtune b2 b1 b0 en_osc vbp tankp tankn ct vco
xltp ct tankp ind l=172p
xltn ct tankn ind l=172p
cwtp tankp 0 10f
cwtn tankn 0 10f
cwct ct 0 7.5f

* its load: the core's buffer inputs, biased from IREF with the output stage off (EN_PA low)
iref vdd iref 100u
ven_pa en_pa_in 0 0
xdrive_pa en_pa en_pa_in vlogic 0 sg13g2_buf_4
xcore vdd 0 iref en_pa vbp tankp tankn bufd swg neut drain hak24e_core
xlbuf vdd bufd ind l=78p
xln swg neut ind l=320p
cwbufd bufd 0 8f
cwswg swg 0 7f
cwneut neut 0 4f
cwdrain drain 0 6f
xmatch vddpa 0 drain rfout match
rl rfout 0 50

* 0.09 fC across the tank once the enable switch has closed (3 uA for 30 ps), about 0.8 mV on
* its 0.11 pF, a few times its thermal noise: the start grows from that and not from round-off
ikick tankp tankn pwl(0 0 0.5n 0 0.51n 3u 0.53n 3u 0.54n 0)

.control
set num_threads=1
save v(tankp) v(tankn)
tran 0.5p 5.8n 0 0.5p
let diff = v(tankp) - v(tankn)

* final amplitude over the last nanosecond, and what ran before the edge at 0.3 ns
meas tran final_top max diff from=4.8n to=5.8n
meas tran final_bottom min diff from=4.8n to=5.8n
meas tran early_top max diff from=0 to=0.3n
meas tran early_bottom min diff from=0 to=0.3n
let amplitude_v = (final_top - final_bottom) / 2
let early_v = (early_top - early_bottom) / 2

* A tank under 0.1 V at the end, or one already above a tenth of its final amplitude at the
* edge, has no start-up time: t90_ns keeps the 5.5 ns watched after the edge, which fails.
let t90_ns = 5.5
if amplitude_v > 0.1
  if early_v < 0.1 * amplitude_v
    let level = 0.9 * amplitude_v
    meas tran t90_s when diff=$&level rise=1 td=0.3n
    let t90_ns = (t90_s - 0.3e-9) * 1e9
  end
end
echo "amplitude_v = $&amplitude_v"
echo "t90_ns = $&t90_ns"
.endc

.end
