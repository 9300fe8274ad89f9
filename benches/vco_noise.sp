* vco noise, period jitter estimate from .noise
* KLU gives wrong .noise results, so the sparse solver is named here.
.option sparse

* supplies
vsupply vdda 0 {vdd}
vlogic vccd 0 {vdig}

* vco at the locked vctrl, loaded as in the top level
xbias vdda 0 vdda ibuf imin ena bias
vibuf ibuf dbuf 0
xdbuf dbuf dbuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vset vset 0 dc 0.8 ac 1
rset vset vctrl 100
xvco vdda 0 vctrl imin iref out vco
viref iref dref 0
xdref dref dref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk out 0 0 vccd vccd vco_clk sky130_fd_sc_hd__buf_2
xlo out 0 0 vccd vccd lo sky130_fd_sc_hd__buf_2

* one delay stage at the locked bias, its output held at mid-supply
* The sense source carries the charging current, and hsense turns its noise into a voltage.
vgp gp 0 0.5
vgn gn 0 0.9
vin in 0 dc 0 ac 1
xstage vdda 0 gp gn in sout vco_stage
vsense sout smid 0
vmid smid 0 {vdd/2}
hsense isense 0 vsense 1

* poly resistor noise against a plain resistor
vpoly ptop 0 dc 1 ac 1
xrpoly1 ptop pmid 0 sky130_fd_pr__res_high_po w=1.41 l=28
xrpoly2 pmid 0 0 sky130_fd_pr__res_high_po w=1.41 l=28
vplain qtop 0 dc 1 ac 1
rplain1 qtop qmid 10k
rplain2 qmid 0 10k

.control
save v(out) v(vdda) v(xvco.vbp) v(xvco.vbn) i(viref) i(vsense) i(vpoly) i(vplain)
let target = 255e6
let pi = 3.141592653589793
* The loop tracks wander below its 550 kHz crossover, so noise below it is left out.
let f_low = 550e3

* secant search for the locked vctrl
let v_a = 0.8
let v_b = 0.9
let f_a = 0
let f_b = 0
let half = 0
let step = 0
let f_now = 0
let f_new = 0
let v_c = 0
let f_up = 0
let f_dn = 0
let vbp_lock = 0
let vbn_lock = 0
let iref_ua = 0
let i_rise = 0
let i_fall = 0
let t_period = 0
let t_delay = 0
while step < 8
  if step = 0
    alter vset dc = v_a
  else
    alter vset dc = v_b
  end
  tran 20p 200n 0 20p
  meas tran vhigh avg v(vdda) from=0 to=10n
  let half = 0.5*vhigh
  meas tran t_first when v(out)=half rise=2 from=40n
  meas tran t_last when v(out)=half rise=12 from=40n
  let f_now = 10/(t_last - t_first)
  if step = 0
    let f_a = f_now
  else
    let f_new = f_now
    if abs(f_new/target - 1) < 5e-4
      let step = 8
    else
      let v_c = v_b + (target - f_new)*(v_b - v_a)/(f_new - f_a)
      let v_a = v_b
      let f_a = f_new
      let v_b = v_c
    end
  end
  let step = step + 1
  destroy $curplot
end
if abs(f_new/target - 1) > 1e-3
  echo "Error: the VCO search did not reach 255 MHz"
end
let vctrl_lock = v_b
let f_lock = f_new

* Kvco from +-10 mV
alter vset dc = vctrl_lock + 0.01
tran 20p 200n 0 20p
meas tran t_up1 when v(out)=half rise=2 from=40n
meas tran t_up2 when v(out)=half rise=12 from=40n
let f_up = 10/(t_up2 - t_up1)
destroy $curplot
alter vset dc = vctrl_lock - 0.01
tran 20p 200n 0 20p
meas tran t_dn1 when v(out)=half rise=2 from=40n
meas tran t_dn2 when v(out)=half rise=12 from=40n
let f_dn = 10/(t_dn2 - t_dn1)
destroy $curplot
let kvco = (f_up - f_dn)/0.02
let kvco_ghz_per_v = kvco/1e9
let vctrl_lock_v = vctrl_lock
print vctrl_lock_v kvco_ghz_per_v

* stage bias from the vco mirrors at lock
save all
alter vset dc = vctrl_lock
op
let vbp_lock = v(xvco.vbp)
let vbn_lock = v(xvco.vbn)
let iref_ua = i(viref)*1e6
print iref_ua
alter vgp dc = vbp_lock
alter vgn dc = vbn_lock
let t_period = 1/f_lock
let t_delay = t_period/10

* V-to-I noise at vctrl, seen on the pfet and nfet bias lines
noise v(xvco.vbp) vset dec 20 10k 10g
noise v(xvco.vbn) vset dec 20 10k 10g

* stage current noise, rising (pfet charging) and falling edges
alter vin dc = 0
op
let i_rise = abs(i(vsense))
noise v(isense) vin dec 20 10k 10g
alter vin dc = 2*half
op
let i_fall = abs(i(vsense))
noise v(isense) vin dec 20 10k 10g

* poly resistor check
noise v(pmid) vpoly dec 10 1meg 10meg
noise v(qmid) vplain dec 10 1meg 10meg
op
let r_poly = 1/(4*abs(i(vpoly)))
let r_plain = 1/(4*abs(i(vplain)))
let poly_noise_ratio = (mean(real(noise9.onoise_spectrum)^2)/r_poly)/(mean(real(noise11.onoise_spectrum)^2)/r_plain)
print poly_noise_ratio

* weighted integrals, trapezoids on the log grid
let freq = real(noise1.frequency)
let n = length(freq)
let df = freq[1,n-1] - freq[0,n-2]
let band = freq ge f_low
let x_period = pi*freq*t_period
let w_period = (sin(x_period)/x_period)^2*band
let x_delay = pi*freq*t_delay
let w_delay = t_delay^2*(sin(x_delay)/x_delay)^2*band
* Output noise over the low-frequency gain, since the bias lines roll off and inoise would grow without limit.
let gain_p = real(noise1.onoise_spectrum[0])/real(noise1.inoise_spectrum[0])
let gain_n = real(noise3.onoise_spectrum[0])/real(noise3.inoise_spectrum[0])
let s_vi = ((real(noise1.onoise_spectrum)/gain_p)^2 + (real(noise3.onoise_spectrum)/gain_n)^2)/2
let y = s_vi*w_period
let var_vi = mean((y[0,n-2] + y[1,n-1])/2*df)*(n-1)
let y = real(noise5.onoise_spectrum)^2*w_delay
let var_rise = mean((y[0,n-2] + y[1,n-1])/2*df)*(n-1)
let y = real(noise7.onoise_spectrum)^2*w_delay
let var_fall = mean((y[0,n-2] + y[1,n-1])/2*df)*(n-1)

* jitter parts, an estimate
let jitter_vi_ps = 1e12*t_period*kvco*sqrt(var_vi)/f_lock
let edge_rise_ps = 1e12*sqrt(var_rise)/i_rise
let edge_fall_ps = 1e12*sqrt(var_fall)/i_fall
let jitter_ring_ps = sqrt(5*edge_rise_ps^2 + 5*edge_fall_ps^2)
let period_jitter_ps = sqrt(jitter_ring_ps^2 + jitter_vi_ps^2)
let vi_noise_nv = 1e9*sqrt(s_vi[n-41])
let i_rise_ua = 1e6*i_rise
let i_fall_ua = 1e6*i_fall
echo "period jitter is an estimate from .noise, not a transient noise run"
print vi_noise_nv i_rise_ua i_fall_ua
print edge_rise_ps edge_fall_ps jitter_ring_ps jitter_vi_ps period_jitter_ps
* CPU time of the analyses
rusage time
.endc
.end
