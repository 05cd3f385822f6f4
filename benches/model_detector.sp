nilquadclock model bench, quadrature detector gain and averager
* the model bench links header.spice and cells.spice into the run folder and sets the .param values
.include header.spice
.include cells.spice

* two detectors, q spaced below and above 90 degrees from i
.param below=88
.param above=92
.param period=500p
.param edge=30p
.param high={period/2-edge}
.param stop=30n

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Xbias vdd 0 en ib_vco ib_div ib_cp ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_det ib_win nqc_bias
Vchop chop_src 0 0
Rchop chop_src chop 1k

* 2 ghz clocks through 50 ohm
Vi si 0 pulse(0 {vdd} 0 {edge} {edge} {high} {period})
Vib sib 0 pulse(0 {vdd} {period/2} {edge} {edge} {high} {period})
Vqa sqa 0 pulse(0 {vdd} {below/360*period} {edge} {edge} {high} {period})
Vqba sqba 0 pulse(0 {vdd} {below/360*period+period/2} {edge} {edge} {high} {period})
Vqb sqb 0 pulse(0 {vdd} {above/360*period} {edge} {edge} {high} {period})
Vqbb sqbb 0 pulse(0 {vdd} {above/360*period+period/2} {edge} {edge} {high} {period})
* 125 mhz reference through 50 ohm
Vclk sclk 0 pulse(0 {vdd} 4n {edge} {edge} {4n-edge} 8n)

Ria si ia 50
Riba sib iba 50
Rqa sqa qa 50
Rqba sqba qba 50
Rclka sclk clka 50
Xbelow vdd 0 ib_det clka chop ia iba qa qba qerr_below order_below nqc_quadrature_detector
Cqerr_below qerr_below 0 5f
Corder_below order_below 0 5f

Rib si ib 50
Ribb sib ibb 50
Rqb sqb qb 50
Rqbb sqbb qbb 50
Rclkb sclk clkb 50
Xabove vdd 0 ib_win clkb chop ib ibb qb qbb qerr_above order_above nqc_quadrature_detector
Cqerr_above qerr_above 0 5f
Corder_above order_above 0 5f

.options method=trap
.tran 10p {stop} 0 10p

.control
run
rusage tranpoints
set wr_singlescale
wrdata model_detector.dat v(xbelow.xor_iq) v(xbelow.xor_iqb) v(xbelow.avg_iq) v(xbelow.avg_iqb) v(xabove.xor_iq) v(xabove.xor_iqb) v(xabove.avg_iq) v(xabove.avg_iqb) v(qerr_below) v(qerr_above)
.endc
.end
