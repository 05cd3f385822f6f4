nqc_bias testbench

* input diode of a consumer
.subckt consumer vdd ib
XMP ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire estimate
Cw ib 0 100f
.ends consumer

* running, loads on their own supply so idd is the block alone
Vcore vdd_core 0 {vdd}
Vload vdd_load 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 100
X1 vdd_core 0 en ib_vco ib_div ib_cp ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_det ib_win nqc_bias
Vm_vco p_vco ib_vco 0
Vm_div p_div ib_div 0
Vm_cp p_cp ib_cp 0
Vm_buf0 p_buf0 ib_buf0 0
Vm_buf1 p_buf1 ib_buf1 0
Vm_buf2 p_buf2 ib_buf2 0
Vm_buf3 p_buf3 ib_buf3 0
Vm_det p_det ib_det 0
Vm_win p_win ib_win 0
XL_vco vdd_load p_vco consumer
XL_div vdd_load p_div consumer
XL_cp vdd_load p_cp consumer
XL_buf0 vdd_load p_buf0 consumer
XL_buf1 vdd_load p_buf1 consumer
XL_buf2 vdd_load p_buf2 consumer
XL_buf3 vdd_load p_buf3 consumer
XL_det vdd_load p_det consumer
XL_win vdd_load p_win consumer

* slow supply ramp, en follows the supply
Vslow vdd_slow 0 pwl(0 0 10u {vdd})
Ren_slow vdd_slow en_slow 100
X2 vdd_slow 0 en_slow s_vco s_div s_cp s_buf0 s_buf1 s_buf2 s_buf3 s_det s_win nqc_bias
Vm_slow ps_vco s_vco 0
XS_vco vdd_slow ps_vco consumer
XS_div vdd_slow s_div consumer
XS_cp vdd_slow s_cp consumer
XS_buf0 vdd_slow s_buf0 consumer
XS_buf1 vdd_slow s_buf1 consumer
XS_buf2 vdd_slow s_buf2 consumer
XS_buf3 vdd_slow s_buf3 consumer
XS_det vdd_slow s_det consumer
XS_win vdd_slow s_win consumer

* fast supply ramp
Vfast vdd_fast 0 pwl(0 0 100n {vdd})
Ren_fast vdd_fast en_fast 100
X3 vdd_fast 0 en_fast f_vco f_div f_cp f_buf0 f_buf1 f_buf2 f_buf3 f_det f_win nqc_bias
Vm_fast pf_vco f_vco 0
XF_vco vdd_fast pf_vco consumer
XF_div vdd_fast f_div consumer
XF_cp vdd_fast f_cp consumer
XF_buf0 vdd_fast f_buf0 consumer
XF_buf1 vdd_fast f_buf1 consumer
XF_buf2 vdd_fast f_buf2 consumer
XF_buf3 vdd_fast f_buf3 consumer
XF_det vdd_fast f_det consumer
XF_win vdd_fast f_win consumer

.options method=trap

.control
op
let i_vco = i(vm_vco)*1e6
let i_div = i(vm_div)*1e6
let i_cp = i(vm_cp)*1e6
let i_buf0 = i(vm_buf0)*1e6
let i_buf1 = i(vm_buf1)*1e6
let i_buf2 = i(vm_buf2)*1e6
let i_buf3 = i(vm_buf3)*1e6
let i_det = i(vm_det)*1e6
let i_win = i(vm_win)*1e6
let idd = -i(vcore)*1e6
let idd_total = -(i(vcore) + i(vload))*1e6
echo "i_vco_ua = $&i_vco"
echo "i_div_ua = $&i_div"
echo "i_cp_ua = $&i_cp"
echo "i_buf0_ua = $&i_buf0"
echo "i_buf1_ua = $&i_buf1"
echo "i_buf2_ua = $&i_buf2"
echo "i_buf3_ua = $&i_buf3"
echo "i_det_ua = $&i_det"
echo "i_win_ua = $&i_win"
let buf_max = max(max(i_buf0, i_buf1), max(i_buf2, i_buf3))
let buf_min = min(min(i_buf0, i_buf1), min(i_buf2, i_buf3))
let buf_spread = 100*(buf_max - buf_min)/((i_buf0 + i_buf1 + i_buf2 + i_buf3)/4)
echo "buf_spread_pct = $&buf_spread"
echo "idd_ua = $&idd"
echo "idd_total_ua = $&idd_total"
set i_final = $&i_vco
let vsup = v(vdd_core)
set vsup = $&vsup

* en low
alter ven dc=0
op
let i_off = (i(vm_vco) + i(vm_div) + i(vm_cp) + i(vm_buf0) + i(vm_buf1) + i(vm_buf2) + i(vm_buf3) + i(vm_det) + i(vm_win))*1e6
echo "off_ua = $&i_off"
alter ven dc=$vsup

* supply ramps
tran 1n 12u 0 2n
let i_slow = i(vm_slow)*1e6
let i_fast = i(vm_fast)*1e6
let points = length(time)

* samples 1 us after each ramp ends
let n_slow = floor(points - mean(time ge 11u)*points + 0.5)
let n_fast = floor(points - mean(time ge 1.1u)*points + 0.5)
let slow_ok = abs(i_slow[n_slow] - $i_final) le 0.1*$i_final
let fast_ok = abs(i_fast[n_fast] - $i_final) le 0.1*$i_final
echo "start_slow_ok = $&slow_ok"
echo "start_fast_ok = $&fast_ok"

* first time within 10 %, from the start of the ramp
let k_slow = floor(points - mean(abs(i_slow - $i_final) le 0.1*$i_final)*points + 0.5)
let k_fast = floor(points - mean(abs(i_fast - $i_final) le 0.1*$i_final)*points + 0.5)
let t_slow = time[k_slow]*1e6
let t_fast = time[k_fast]*1e6
echo "start_slow_us = $&t_slow"
echo "start_fast_us = $&t_fast"
.endc
.end
