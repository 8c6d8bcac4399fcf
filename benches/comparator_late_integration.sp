late comparator integration gain

* The corner header (models, .temp, vdd, vcm) is put in front of this deck by
* tools/integration.sh. The input pair's gm is integrated from the rising clock
* until the common mode of on and op has fallen to vdd / 2.
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 20n 40n)
vinp inp 0 {vcm + 0.5m}
vinn inn 0 {vcm - 0.5m}
xdut clk inp inn outp outn rdy vdd vss comparator_late

.control
save v(xdut.on) v(xdut.op) v(clk) v(rdy)
+ @n.xdut.xm1a.nsg13_lv_nmos[gm] @n.xdut.xm2a.nsg13_lv_nmos[gm]
+ @n.xdut.xm1a.nsg13_lv_nmos[ids] @n.xdut.xm2a.nsg13_lv_nmos[ids]
tran 1p 6n
let devices = 6
let gm = devices * (@n.xdut.xm1a.nsg13_lv_nmos[gm] + @n.xdut.xm2a.nsg13_lv_nmos[gm]) / 2
let id = devices * (@n.xdut.xm1a.nsg13_lv_nmos[ids] + @n.xdut.xm2a.nsg13_lv_nmos[ids]) / 2
let common = (v(xdut.on) + v(xdut.op)) / 2
meas tran t_clock when v(clk)=$&half rise=1
meas tran t_end when common=$&half fall=1
meas tran g_integral integ gm from=t_clock to=t_end
meas tran q_integral integ id from=t_clock to=t_end
let gm_over_id = g_integral / q_integral
let noise_uv = 1e6 * sqrt(4 * 1.380649e-23 * $&kelvin / g_integral)
let window_ps = 1e12 * (t_end - t_clock)
echo "result" "$&window_ps" "$&g_integral" "$&gm_over_id" "$&noise_uv"
.endc

.end
