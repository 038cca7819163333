tilpz self-test: four-pulse burst of 4 fC from the sequencer, threshold near 1 fC
.include ../spice/tilpz.spice
.include ../build/stdcell/buf_2.spice
.param cdet=10p ileak=1n ith=1u qcal=0 qhit=0 thit=3u
.param b0=0 b1=0 b2=0 b3=1
vdd vdd 0 {vdd}
.include lib/channel.sp
.include lib/fixture.sp

* INJECTION LEVELS
* tp_hi rests at 0.5 V, so inj_sel rising moves the bottom plate by -40 mV, 4 fC of electrons.
.param tplo=0.46

* TEST MODE
* The channel powers up quiet, with Cinj's bottom plate on vss. inj_en rises at 200 ns and
* moves the plate onto tp_hi, a step of 50 fC of holes; the burst starts once the channel has
* recovered from it.
.param inj_en0=0 inj_on=1 inj_en_at=200n

* SELECT FROM THE SEQUENCER
* see OUTPUT BUFFERS; the other benches hold sel low through lib/select.sp

* CLOCK AND CONTROLS
* 40 MHz with 1 ns edges; reset released at 100 ns, start at 10.3 us, short burst.
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 11.5n 25n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 10.3u 0 10.301u {vdd})
rstart start_src start 50
vlong long_src 0 0
rlong long_src long 50

* SEQUENCER
abridge_in [clk rst_n start long hit] [clk_d rst_n_d start_d long_d hit_d] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2}
aseq [clk_d rst_n_d start_d long_d hit_d] [sel_d busy_d done_d flag_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/selftest_cosim.vvp"]
abridge_out [sel_d busy_d done_d flag_d] [sel_a busy_a done_a flag_a] to_level
.model to_level dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* OUTPUT BUFFERS
* Each output passes a kit buffer on the channel's own supply, so inj_sel reaches the injector
* with a real cell's edges.
xbsel sel_a 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbbusy busy_a 0 0 vdd vdd busy sky130_fd_sc_hd__buf_2
xbdone done_a 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
xbflag flag_a 0 0 vdd vdd flag sky130_fd_sc_hd__buf_2
cbusy busy 0 5f
cdone done 0 5f
cflag flag 0 5f

.control
set num_threads=1
save v(vdd) v(out) v(hit) v(sel) v(done) v(flag) v(busy) v(xdut.csa_out)
tran 0.5n 30.8u 0 2n

* FLAG AFTER DONE
* No figure unless done rises: the failed measurement voids the run.
meas tran supply find v(vdd) at=1u
let done_level = v(done) / supply
meas tran done_at when done_level=0.5 rise=1
let flag_at = done_at + 25n
meas tran flag_v find v(flag) at=$&flag_at
let flag = flag_v / supply gt 0.5
print flag
set wr_singlescale
set wr_vecnames
wrdata selftest.txt v(out) v(hit) v(sel) v(done) v(flag) v(xdut.csa_out)
.endc
.end
