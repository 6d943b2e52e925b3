noise testbench: calibration path noise of one comparator decision
* ==============================================================================
* noise.sp : noise of one comparator decision
* ==============================================================================

.include ibias_source.spice
.include ../spice/bias.spice
.include ../spice/unit_cell.spice
.include ../spice/trim_dac.spice
.include ../spice/sense.spice
.include ../spice/preamp.spice
.include ../spice/strongarm.spice

* ------------------------------------------------------------------------------
* Supplies and bias input
* ------------------------------------------------------------------------------
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
vvss VSS 0 0
iref IBREF 0 10u
xsource VDDA IBREF IBIAS ibias_source

xbias VDDA VSS IBIAS VBP VBC VBA bias

* Gates of the other 30 cells on VBP and VBC
xvbpload VDDA VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.43 l=2.5 m=120 mult=120 ad=0.995 as=0.995 pd=7.44 ps=7.44
xvbcload VDDA VBC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 m=30 mult=30 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Parked cells and their trim DACs
* ------------------------------------------------------------------------------
* Driver levels through 1 kohm, GP and GN high, GC low
rgh VDDD PARKHI 1k
rgl PARKLO VSS 1k

xcell VDDA VSS VBP VBC TRA PARKHI PARKHI PARKLO OUTPA OUTNA CALA unit_cell
xref  VDDA VSS VBP VBC TRB PARKHI PARKHI PARKLO OUTPB OUTNB CALB unit_cell

* Steering lines of code 128 through 1 kohm, reference tied as in the core
rch VDDA CODEHI 1k
rcl CODELO VSS 1k
xtrima VDDA VSS VBP CODEHI CODELO CODEHI CODELO CODEHI CODELO CODEHI CODELO CODELO CODEHI CODELO CODEHI CODELO CODEHI CODELO CODEHI CODELO CODEHI CODELO CODEHI CODELO CODEHI CODELO CODEHI TRA trim_dac
xtrimb VDDA VSS VBP VDDA VSS VDDA VSS VDDA VSS VDDA VSS VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA TRB trim_dac

* Output loads, 25 ohm and 2 pF a side
rlpa OUTPA VSS 25
clpa OUTPA VSS 2p
rlna OUTNA VSS 25
clna OUTNA VSS 2p
rlpb OUTPB VSS 25
clpb OUTPB VSS 2p
rlnb OUTNB VSS 25
clnb OUTNB VSS 2p

* ------------------------------------------------------------------------------
* Comparator, SWAP low and the latch in reset
* ------------------------------------------------------------------------------
rswap SWAP VSS 500
rclk CLK VSS 500

xsense  VDDA VDDD VSS CALA CALB SWAP SA SB sense
xpre    VDDA VSS VBA SA SB PP PN preamp
xlatch  VDDA VSS CLK PP PN CMP strongarm

xlp CMPB CMP VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln CMPB CMP VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.nodeset v(xlatch.Q)=0 v(xlatch.QB)={vdd}

* AC probe of a cell current step into SA, open at DC and noiseless
iprobe VSS SA dc 0 ac 1

.control
set noaskquit
let iu = 32.258e-6

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let sense_v = v(sa)
let preamp_cm_v = (v(pp) + v(pn)) / 2
echo "sense_v = $&sense_v"
echo "preamp_cm_v = $&preamp_cm_v"

* ------------------------------------------------------------------------------
* Sense resistance, preamp gain and bandwidths
* ------------------------------------------------------------------------------
ac dec 20 1k 10g
let sense_z = mag(v(sa) - v(sb))
let chain_z = mag(v(pp) - v(pn))
let sense_ohm = sense_z[0]
let preamp_gain = chain_z[0] / sense_z[0]
let sense_corner = sense_z[0] / sqrt(2)
let chain_corner = chain_z[0] / sqrt(2)
meas ac sense_hz when sense_z=$&sense_corner fall=1
meas ac chain_hz when chain_z=$&chain_corner fall=1
let sense_kohm = sense_ohm / 1k
echo "sense_kohm = $&sense_kohm"
echo "preamp_gain = $&preamp_gain"
set gain = $&preamp_gain
set rsense = $&sense_ohm

* ------------------------------------------------------------------------------
* Output noise, 1 kHz to 10 GHz
* ------------------------------------------------------------------------------
* One StrongARM firing samples all that the sense nodes and the preamp pass,
* so the whole band is integrated and referred through the gain at 1 kHz.
noise v(PP,PN) iprobe dec 20 1k 10g 1
setplot noise2
let total_sq = onoise_total^2

let sense_sq = onoise_total_r.xsense.xr1.rbody^2 + onoise_total_r.xsense.xr1.rhead^2
+ + onoise_total_r.xsense.xr2.rbody^2 + onoise_total_r.xsense.xr2.rhead^2

let cell_sq = onoise_total.m.xcell.xm1a.msky130_fd_pr__pfet_01v8^2
+ + onoise_total.m.xcell.xm1b.msky130_fd_pr__pfet_01v8^2
+ + onoise_total.m.xcell.xm1c.msky130_fd_pr__pfet_01v8^2
+ + onoise_total.m.xref.xm1a.msky130_fd_pr__pfet_01v8^2
+ + onoise_total.m.xref.xm1b.msky130_fd_pr__pfet_01v8^2
+ + onoise_total.m.xref.xm1c.msky130_fd_pr__pfet_01v8^2

let preamp_sq = onoise_total.m.xpre.xmp.msky130_fd_pr__pfet_01v8_lvt^2
+ + onoise_total.m.xpre.xmn.msky130_fd_pr__pfet_01v8_lvt^2
+ + onoise_total.m.xpre.xt1.msky130_fd_pr__pfet_01v8^2
+ + onoise_total.m.xpre.xt2.msky130_fd_pr__pfet_01v8^2
+ + onoise_total.m.xpre.xt3.msky130_fd_pr__pfet_01v8^2
+ + onoise_total.m.xpre.xbd.msky130_fd_pr__nfet_01v8^2
+ + onoise_total.m.xpre.xsp.msky130_fd_pr__nfet_01v8^2
+ + onoise_total.m.xpre.xsn.msky130_fd_pr__nfet_01v8^2
+ + onoise_total_r.xpre.xrp.rbody^2 + onoise_total_r.xpre.xrp.rhead^2
+ + onoise_total_r.xpre.xrn.rbody^2 + onoise_total_r.xpre.xrn.rhead^2

let other_sq = total_sq - sense_sq - cell_sq - preamp_sq

* Some sky130 model sets mark res_high_po noiseless, which would drop the
* kT/C term without a warning. Stop the run instead.
if sense_sq <= 0
  echo "error: res_high_po makes no noise in this model set"
  quit 1
end

* ------------------------------------------------------------------------------
* Referred to the sense nodes and to I_u
* ------------------------------------------------------------------------------
let to_pct = 100 / ($gain * $rsense * iu)
let noise_uv_rms = 1e6 * sqrt(total_sq) / $gain
let noise_pct_iu = sqrt(total_sq) * to_pct
let noise_sense_pct = sqrt(sense_sq) * to_pct
let noise_cell_pct = sqrt(cell_sq) * to_pct
let noise_preamp_pct = sqrt(preamp_sq) * to_pct
let noise_other_pct = sqrt(abs(other_sq)) * to_pct
echo "noise_uv_rms = $&noise_uv_rms"
echo "noise_pct_iu = $&noise_pct_iu"
echo "noise_sense_pct = $&noise_sense_pct"
echo "noise_cell_pct = $&noise_cell_pct"
echo "noise_preamp_pct = $&noise_preamp_pct"
echo "noise_other_pct = $&noise_other_pct"
set sigma = $&noise_pct_iu

* ------------------------------------------------------------------------------
* Correlation between firings and between passes
* ------------------------------------------------------------------------------
* Autocorrelation of the output noise by trapezoids over the spectrum, at the
* firing spacing (10 ns), two spacings, and one pass (8 calibration clocks)
setplot noise1
let density = onoise_spectrum^2
let points = length(frequency)
let f_low = frequency[0,points-2]
let f_high = frequency[1,points-1]
let d_low = density[0,points-2]
let d_high = density[1,points-1]
let width = (f_high - f_low) / 2 * (points - 1)
let r0 = mean((d_low + d_high) * width)
let r10 = mean((d_low * cos(2 * pi * f_low * 10n) + d_high * cos(2 * pi * f_high * 10n)) * width)
let r20 = mean((d_low * cos(2 * pi * f_low * 20n) + d_high * cos(2 * pi * f_high * 20n)) * width)
let r640 = mean((d_low * cos(2 * pi * f_low * 640n) + d_high * cos(2 * pi * f_high * 640n)) * width)
let firing_corr = r10 / r0
let firing_corr_2 = r20 / r0
let pass_corr = r640 / r0
echo "firing_corr = $&firing_corr"
echo "firing_corr_2 = $&firing_corr_2"
echo "pass_corr = $&pass_corr"

* ------------------------------------------------------------------------------
* After the majority of three firings and two passes
* ------------------------------------------------------------------------------
* Majority slope at threshold is the sum over firings of phi(0) times the
* chance that the other two split, 1/2 - asin(r)/pi, with r their correlation
* given the firing at threshold. Three independent firings give 1.5, so the
* equivalent sigma is 2/3 of one firing.
let rho1 = firing_corr
let rho2 = firing_corr_2
let r_mid = (rho2 - rho1^2) / (1 - rho1^2)
let r_end = (rho1 - rho1 * rho2) / sqrt((1 - rho1^2) * (1 - rho2^2))
let split_mid = 0.5 - atan(r_mid / sqrt(1 - r_mid^2)) / pi
let split_end = 0.5 - atan(r_end / sqrt(1 - r_end^2)) / pi
let majority_gain = split_mid + 2 * split_end
let noise_majority_pct = $sigma / majority_gain

* The passes average. Cell noise is taken as adding in both, which is the
* worse case, since chopped preamp and resistor noise would cancel.
let pass_factor = sqrt((1 + max(pass_corr, 0)) / 2)
let noise_3sigma_pct = 3 * noise_majority_pct * pass_factor
echo "majority_gain = $&majority_gain"
echo "noise_majority_pct = $&noise_majority_pct"
echo "noise_3sigma_pct = $&noise_3sigma_pct"
.endc

.end
