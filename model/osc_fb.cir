* ------------------------------------------------------------------
* osc_fb.cir  oscillator and divider at the divider output rate
* ------------------------------------------------------------------

* ------------------------------------------------------------------ divided oscillator
* The oscillator and the 16 + P divider are one d_osc running at
* f / (16 + P), where f is v(fmhz) in MHz. A divider cycle then holds
* exactly 16 + P oscillator cycles, and no 4 GHz edge is simulated.
* P is registered on the rising fb edge, as in the transistor divider, so
* a P set just after fb edge k sets the cycle from edge k+1 to edge k+2.
* The register starts at 10 (modulus 26), the word the logic holds until
* the pump starts.
*
* d_osc places each edge from the phase integrated up to the last step
* and the control at the present one. Driven alone by a 60 MHz swing at
* 1 MHz, with a modulus change about every second cycle, its edges at
* 200 ps and 500 ps steps stayed within 1 ps and 3.3 ps of those at 50 ps.
.subckt fb_divider fmhz p0 p1 p2 p3 fb

* modulus register
ar0 p0 fb NULL NULL q0 q0b fb_word_low
ar1 p1 fb NULL NULL q1 q1b fb_word_high
ar2 p2 fb NULL NULL q2 q2b fb_word_low
ar3 p3 fb NULL NULL q3 q3b fb_word_high
.model fb_word_low  d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0
+ rise_delay=1p fall_delay=1p data_load=0 clk_load=0 set_load=0 reset_load=0)
.model fb_word_high d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=1
+ rise_delay=1p fall_delay=1p data_load=0 clk_load=0 set_load=0 reset_load=0)
aword [q0 q1 q2 q3] [m0 m1 m2 m3] fb_word_level
.model fb_word_level dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1p t_fall=1p)

* divided frequency in MHz
bdivided divided 0 v = v(fmhz)/(16 + v(m0) + 2*v(m1) + 4*v(m2) + 8*v(m3))
adivided divided fb fb_clock
.model fb_clock d_osc(cntl_array=[0 1000] freq_array=[0 1e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
.ends fb_divider
