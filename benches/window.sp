vctrl window thresholds
Vdd vdd 0 {vdd}
Vramp vsrc 0 pwl(0 0.3 2u 1.5 4u 0.3)
Rsrc vsrc vctrl 1k
Vwide wide_source 0 0
Rwide wide_source wide 100
Cload_l vc_low 0 5f
Cload_h vc_high 0 5f
* bias stand-in: 20 uA sink, as nqc_bias gives
.param ibias=20u
Ibias ib 0 {ibias}
Xwin vdd 0 ib vctrl wide vc_low vc_high nqc_vctrl_window
.options method=trap
.tran 2n 4u
.control
foreach setting 0 1
  alter vwide dc = $setting
  run
  meas tran high_on find v(vctrl) when v(vc_high)=0.9 rise=1
  meas tran high_off find v(vctrl) when v(vc_high)=0.9 fall=1
  meas tran low_off find v(vctrl) when v(vc_low)=0.9 fall=1
  meas tran low_on find v(vctrl) when v(vc_low)=0.9 rise=1
  meas tran idd avg i(Vdd) from=0.5u to=1.5u
  let idd_ua = -idd*1e6
  echo "high_on_v_wide$setting = $&high_on"
  echo "high_off_v_wide$setting = $&high_off"
  echo "low_on_v_wide$setting = $&low_on"
  echo "low_off_v_wide$setting = $&low_off"
end
echo "idd_ua = $&idd_ua"
.endc
.end
