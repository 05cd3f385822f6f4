nilquadclock noise bench, edge slews of the output buffer and feedback divider, and their noise at their trip points
* the model bench links header.spice and cells.spice into the run folder and sets the .param values
.include header.spice
.include cells.spice

* divider output swing, each side's peak, from the kick run
.param swing=0.4
.param period=500p
.param stop=24n
.csparam stop={stop}
.csparam supply={vdd}

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Xbias vdd 0 en ib_vco ib_div ib_cp ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_det ib_win nqc_bias

* switching copy: a 2 ghz divider output through 100 ohm into the buffer, ck_i into the feedback divider
Vin_p in_p_src 0 sin({vdd} {swing} {1/period} 0 0 0)
Vin_n in_n_src 0 sin({vdd} {swing} {1/period} 0 0 180)
Rin_p in_p_src in_p 100
Rin_n in_n_src in_n 100
Xbuffer vdd 0 ib_buf0 in_p in_n 0 ck_i nqc_output_buffer
Cload ck_i 0 150f
Xfeedback vdd 0 0 ck_i fb nqc_feedback_divider
Vref ref 0 0
Xpfd vdd 0 ref fb up up_b dn dn_b nqc_pfd
Cup up 0 20f
Cupb up_b 0 20f
Cdn dn 0 20f
Cdnb dn_b 0 20f
Cwfb fb 0 5f
Xprescaler vdd 0 fb fb4 nqc_prescaler
Clogic fb4 0 20f

* static copy for the noise: the buffer's inputs at their common level, so its first inverter
* sits at its own trip point
Vstatic_in static_in 0 dc {vdd} ac 1
Rstatic_p static_in static_p 100
Rstatic_n static_in static_n 100
Xbuffer_static vdd 0 ib_buf1 static_p static_n 0 ck_static nqc_output_buffer
Cload_static ck_static 0 150f

* static copy of the feedback divider out of reset with q4 held by a source, loaded as in the
* switching copy; the control section moves q4 to the level that puts fb at mid-supply
Xfeedback_static vdd 0 0 0 fb_static nqc_feedback_divider
Vq4_static xfeedback_static.q4 0 dc 0.9 ac 1
Cwfb_static fb_static 0 5f
Xpfd_static vdd 0 0 fb_static up_s up_b_s dn_s dn_b_s nqc_pfd
Cup_s up_s 0 20f
Cupb_s up_b_s 0 20f
Cdn_s dn_s 0 20f
Cdnb_s dn_b_s 0 20f
Xprescaler_static vdd 0 fb_static fb4_static nqc_prescaler
Clogic_static fb4_static 0 20f

.ic v(xpfd.up_dyn)={vdd} v(xpfd.dn_dyn)={vdd}
.options method=trap

.control
set filetype=ascii
set wr_singlescale

* 200 steps a cycle of the 2 ghz input
tran 2.5p $&stop 0 2.5p
rusage tranpoints
wrdata noise_edges.dat v(xbuffer.x1) v(xfeedback.q4) v(fb) v(ck_i)

noise v(xbuffer_static.x1) vstatic_in dec 10 1k 100g 1
setplot noise1
write noise_edges_buffer.raw

* trip point of the output nor by 16 halvings of q4 between the rails
setplot const
let low = 0
let high = supply
let half = supply / 2
repeat 16
  let middle = (low + high) / 2
  alter vq4_static dc = $&middle
  op
  set level = $&v(fb_static)
  setplot const
  if $level > half
    let low = middle
  else
    let high = middle
  end
end
let middle = (low + high) / 2
alter vq4_static dc = $&middle
echo trip q4 $&middle
noise v(fb_static) vq4_static dec 10 1k 100g 1
setplot previous
write noise_edges_fb.raw
rusage totaltime
.endc
.end
