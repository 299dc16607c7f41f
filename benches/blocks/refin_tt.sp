refin block bench
.include $ROOT/circuit/refin.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 pwl(0 0 1n {vdd})
vrin vddr 0 pwl(0 0 1n {vdd})
vref src 0 pulse(0 {vdd} 5n 150p 150p 4.85n 10n)
rsrc src ref 50
xwin ref 0 cparasitic c=5f

xrefin vddr 0 ref refo clk refin

* line mux and dummy mux inputs, and the logic's clock buffer
xline n1 refo lo vdd 0 sg13g2_nand2_1
xdummy n2 refo lo hi vdd 0 sg13g2_a21o_1
xwo refo 0 cparasitic c=8f
xlogic n3 clk vdd 0 sg13g2_buf_1
xwc clk 0 cparasitic c=4f
vlo lo 0 0
vhi hi 0 {vdd}

.save v(ref) v(refo) v(clk) i(vrin)
.tran 5p 27n

.meas tran refo_rise_delay trig v(ref) val={vdd/2} rise=1 td=12n targ v(refo) val={vdd/2} rise=1 td=12n
.meas tran refo_fall_delay trig v(ref) val={vdd/2} fall=1 td=12n targ v(refo) val={vdd/2} fall=1 td=12n
.meas tran clk_rise_delay trig v(ref) val={vdd/2} rise=1 td=12n targ v(clk) val={vdd/2} rise=1 td=12n
.meas tran clk_fall_delay trig v(ref) val={vdd/2} fall=1 td=12n targ v(clk) val={vdd/2} fall=1 td=12n
.meas tran refo_rise_time trig v(refo) val={0.2*vdd} rise=1 td=12n targ v(refo) val={0.8*vdd} rise=1 td=12n
.meas tran refo_fall_time trig v(refo) val={0.8*vdd} fall=1 td=12n targ v(refo) val={0.2*vdd} fall=1 td=12n
.meas tran clk_rise_time trig v(clk) val={0.2*vdd} rise=1 td=12n targ v(clk) val={0.8*vdd} rise=1 td=12n
.meas tran clk_fall_time trig v(clk) val={0.8*vdd} fall=1 td=12n targ v(clk) val={0.2*vdd} fall=1 td=12n
.meas tran ref_rise_time trig v(ref) val={0.2*vdd} rise=1 td=12n targ v(ref) val={0.8*vdd} rise=1 td=12n
.meas tran refin_i avg i(vrin) from=15n to=25n
.meas tran refin_power_uw param='-1e6 * refin_i * vdd'
.end
