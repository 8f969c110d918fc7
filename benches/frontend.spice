Doowell front end with the well idle and held at 100 mV

.include benches/lib/fixtures.spice

.param iwell=0

* SUPPLIES
Vdd VDD 0 {vdd}
Vddf VDDF 0 {vdd}

* BIAS CURRENT AND WELL
* The well model's steady current holds the well through the sampler, so the well sees its real
* source impedance.
Xsink IBIAS VDDF 0 biassink ibias=2u
Xwell WELL VDDF 0 wellmodel ramp0={iwell} ramp1={iwell}

* FRONT END
Xsampler WELL LGND 0 sampler
Xbias VDD 0 IBIAS VDD VBP VBPC bias
Xfolw VDD 0 VBP VBPC VDD WELL INW follower
Xfolr VDD 0 VBP VBPC VDD LGND INR follower

.control
* One OpenMP thread: a second one took 1.8 times the CPU time and saved no wall time.
set num_threads=1
* MARGIN OVER SATURATION
* Each margin is |Vds| less |Vdsat| of the device's own operating point, in mV.
define margin(vds, vdsat) 1e3*(abs(vds) - abs(vdsat))
define least(a, b) (a + b - abs(a - b))/2

* WELL IDLE
op
let well_idle = v(well)
let cascode_w_idle_mv = margin(@m.xfolw.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xfolw.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cascode_r_idle_mv = margin(@m.xfolr.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xfolr.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_w_idle_mv = margin(@m.xfolw.xmc1.msky130_fd_pr__pfet_01v8[vds], @m.xfolw.xmc1.msky130_fd_pr__pfet_01v8[vdsat])
let source_r_idle_mv = margin(@m.xfolr.xmc1.msky130_fd_pr__pfet_01v8[vds], @m.xfolr.xmc1.msky130_fd_pr__pfet_01v8[vdsat])
let mirror_idle_mv = margin(@m.xbias.xmb1.msky130_fd_pr__pfet_01v8[vds], @m.xbias.xmb1.msky130_fd_pr__pfet_01v8[vdsat])
let follower_ua = 1e6*abs(@m.xfolw.xmc2.msky130_fd_pr__pfet_01v8_lvt[id])
let offset_mv = 1e3*(v(vbpc) - v(vbp))
let inw_idle_v = v(inw)
let inr_idle_v = v(inr)

* WELL AT 100 MV
* A first step of 10 uA measures the sampler, and the second sets the current for 100 mV.
alterparam iwell=10u
reset
op
let rs = (v(well) - op1.well_idle)/10u
let i100 = (0.1 - op1.well_idle)/rs
alterparam iwell=$&i100
reset
op
let well_mv = 1e3*v(well)
let cascode_w_well_mv = margin(@m.xfolw.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xfolw.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cascode_r_well_mv = margin(@m.xfolr.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xfolr.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_w_well_mv = margin(@m.xfolw.xmc1.msky130_fd_pr__pfet_01v8[vds], @m.xfolw.xmc1.msky130_fd_pr__pfet_01v8[vdsat])

* FIGURES
let cascode_w_idle_mv = op1.cascode_w_idle_mv
let cascode_r_idle_mv = op1.cascode_r_idle_mv
let source_w_idle_mv = op1.source_w_idle_mv
let source_r_idle_mv = op1.source_r_idle_mv
let mirror_idle_mv = op1.mirror_idle_mv
let follower_ua = op1.follower_ua
let offset_mv = op1.offset_mv
let inw_idle_v = op1.inw_idle_v
let inr_idle_v = op1.inr_idle_v
let sampler_kohm = op2.rs/1e3
let cascode_margin_mv = least(least(cascode_w_idle_mv, cascode_r_idle_mv), least(cascode_w_well_mv, cascode_r_well_mv))
print cascode_margin_mv
print cascode_w_idle_mv cascode_r_idle_mv cascode_w_well_mv cascode_r_well_mv
print source_w_idle_mv source_r_idle_mv source_w_well_mv mirror_idle_mv
print follower_ua offset_mv sampler_kohm well_mv inw_idle_v inr_idle_v
.endc
.end
