* hutch-tone behavioural loop with the control logic through d_cosim
* ------------------------------------------------------------------
* loop_behav.cir  behavioural closed loop, template for loop_model.py
* ------------------------------------------------------------------

.control
pre_osdi ${osdi_dir}/vco.osdi
pre_osdi ${osdi_dir}/lf.osdi
.endc
.include ${model_dir}/pfd_div.cir
.include ${model_dir}/osc_fb.cir

* ------------------------------------------------------------------ sources
${ref_source}
vrstn  rstna  0 pwl(0 0 ${reset_time} 0 ${reset_end} 1)
vmid   vmid   0 ${vmid}

* ------------------------------------------------------------------ bridges
.model tobit  adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model toana  dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

adigin [refa rstna] [ref rstn] tobit
aana [up dn t4 t3 t2 t1 t0 b2 b1 b0 forcev bleed cpen lock]
+ [upa dna t4a t3a t2a t1a t0a b2a b1a b0a forcea bleeda cpena locka] toana

* ------------------------------------------------------------------ straps
.model strap1 d_pullup(load=0)
.model strap0 d_pulldown(load=0)
alow low strap0
askipb skipb ${skip_band}
askipc skipc ${skip_cal}
apb2 pb2 ${preset_band2}
apb1 pb1 ${preset_band1}
apb0 pb0 ${preset_band0}
apt4 pt4 ${preset_trim4}
apt3 pt3 ${preset_trim3}
apt2 pt2 ${preset_trim2}
apt1 pt1 ${preset_trim1}
apt0 pt0 ${preset_trim0}

* ------------------------------------------------------------------ control logic
* Vectors are MSB first: din {ref fb sign rstn release skip_band skip_cal
* preset_band<2:0> preset_trim<4:0>}, dout {p<3:0> trim<4:0> band<2:0>
* force fast bleed cp_en vco_en pfd_rstn lock step_on trial_valid trial_sign}.
acontrol [ref fb sign rstn low skipb skipc pb2 pb1 pb0 pt4 pt3 pt2 pt1 pt0]
+ [p3 p2 p1 p0 t4 t3 t2 t1 t0 b2 b1 b0 forcev fast bleed cpen vcoen pfdrstn
+ lock stepon trialvalid trialsign] control
.model control d_cosim simulation="ivlng" sim_args=["${control_vvp}"]

* ------------------------------------------------------------------ pump table
* Icp and bleed current of each trim code, stepped on the code.
bcode  code   0 v = u(v(t0a)-0.5) + 2*u(v(t1a)-0.5) + 4*u(v(t2a)-0.5) + 8*u(v(t3a)-0.5)
+ + 16*u(v(t4a)-0.5)
${pump_table}
rcode  code   0 1g
ricp   icp    0 1g
rbleed ibleed 0 1g

* ------------------------------------------------------------------ loop
* The oscillator gives its frequency on fmhz and integrates its phase on
* phase. fb_divider counts the same frequency, so the divider edges and
* the phase in cycles agree.
xdiv  fmhz p0 p1 p2 p3 fb fb_divider
xpfd  ref fb pfdrstn up dn sign pfd_behav treset=${treset} tclk=${tclk} tdata=${tdata}
+     tlate=${tlate}
xcp   upa dna icp ibleed cpena bleeda in cp_behav mismatch=${mismatch} tzero=${tzero} tboth=${tboth}
nlf   in vtune varactor forcea vmid filter
nvco  varactor b0a b1a b2a fmhz phase oscillator
.model filter lf_behav r=${r} c1=${c1} c2=${c2} r3=${r3} c3=${c3} rl=${rl} cl=${cl} rsw=${rsw}
${vco_model}

* ------------------------------------------------------------------ run
.ic v(phase)=0 v(vtune)=${vmid} v(in)=${vmid} v(varactor)=${vmid}
.option method=trap interp
.save v(phase) v(vtune) v(t4a) v(t3a) v(t2a) v(t1a) v(t0a) v(b2a) v(b1a) v(b0a)
+ v(locka) v(forcea)
.tran ${save_step} ${stop_time} 0 ${max_step}
.control
run
wrdata ${result_file} v(phase) v(vtune) v(t4a) v(t3a) v(t2a) v(t1a) v(t0a)
+ v(b2a) v(b1a) v(b0a) v(locka) v(forcea)
.endc
.end
