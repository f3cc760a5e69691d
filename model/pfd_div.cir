* ------------------------------------------------------------------
* pfd_div.cir  XSPICE PFD, charge pump and programmable divider
* ------------------------------------------------------------------

* ------------------------------------------------------------------ tri-state PFD
* UP and DN are D flip-flops with D tied high. Their AND resets both
* after treset, which stands for the reset path of the transistor PFD.
* sign samples DN on the REF edge, so it is 1 when FB leads REF. tclk
* delays that edge and DN reaches the flop through tdata while sign holds
* 1 and through tlate while it holds 0, which places the two thresholds
* of the transistor PFD's sign: early-to-late and the earlier late-to-early.
* Only the data delay follows the held sign, because a clock delay chosen
* by it would clock the flop a second time when sign turns.
.subckt pfd_behav ref fb rstn up dn sign treset=200p tclk=1p tdata=1p tlate=1p
apfd_one one pfd_high
aup one ref NULL reset up upb pfd_flop
adn one fb NULL reset dn dnb pfd_flop
aboth [up dn] both pfd_reset
arstb rstn rst pfd_inv
aany [both rst] reset pfd_or

* sign
asclk ref sref pfd_sclk
asdat dn sdn pfd_sdat
aslat dn sdl pfd_slat
apick [sdl sdn sign] spick pfd_pick
asign spick sref NULL rst sign signb pfd_flop

.model pfd_high  d_pullup(load=0)
.model pfd_flop  d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0
+ rise_delay=1p fall_delay=1p data_load=0 clk_load=0 set_load=0 reset_load=0)
.model pfd_reset d_and(rise_delay={treset} fall_delay=5p input_load=0)
.model pfd_inv   d_inverter(rise_delay=1p fall_delay=1p input_load=0)
.model pfd_or    d_or(rise_delay=1p fall_delay=1p input_load=0)
.model pfd_sclk  d_buffer(rise_delay={tclk} fall_delay={tclk} input_load=0)
.model pfd_sdat  d_buffer(rise_delay={tdata} fall_delay={tdata} input_load=0)
.model pfd_slat  d_buffer(rise_delay={tlate} fall_delay={tlate} input_load=0)
* sdl with sign 0, sdn with sign 1 (first input is the low bit)
.model pfd_pick  d_lut(table_values="01010011" rise_delay=1p fall_delay=1p input_load=0)
.ends pfd_behav

* ------------------------------------------------------------------ divider 16 + P
* Five-bit up counter on rising clk edges. It returns to 0 after 15 + P,
* so a cycle lasts 16 + P clk periods, and fb rises on the edge that
* returns it to 0. P is registered on that edge, as in the transistor
* divider, so a P set just after FB edge k sets the cycle from edge k+1 to
* edge k+2. The source of P needs a nonzero delay from fb, so that the
* register takes the old word. A word of 0 stops fb, so P must stay above
* 0. The register starts at 10 (modulus 26), the word the logic holds
* until the pump starts, so the first edges fall at multiples of 26 clk
* periods.
.subckt div_behav clk p0 p1 p2 p3 fb

* modulus register
ar0 p0 fb NULL NULL q0 q0b div_word_low
ar1 p1 fb NULL NULL q1 q1b div_word_high
ar2 p2 fb NULL NULL q2 q2b div_word_low
ar3 p3 fb NULL NULL q3 q3b div_word_high

* counter
ac0 d0 clk NULL NULL c0 c0b div_flop
ac1 d1 clk NULL NULL c1 c1b div_flop
ac2 d2 clk NULL NULL c2 c2b div_flop
ac3 d3 clk NULL NULL c3 c3b div_flop
ac4 d4 clk NULL NULL c4 fb div_flop
an0 [c0 c1 c2 c3 c4 q0 q1 q2 q3] d0 count0
an1 [c0 c1 c2 c3 c4 q0 q1 q2 q3] d1 count1
an2 [c0 c1 c2 c3 c4 q0 q1 q2 q3] d2 count2
an3 [c0 c1 c2 c3 c4 q0 q1 q2 q3] d3 count3
an4 [c0 c1 c2 c3 c4 q0 q1 q2 q3] d4 count4
.model div_flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0
+ rise_delay=1p fall_delay=1p data_load=0 clk_load=0 set_load=0 reset_load=0)
.model div_word_low  d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0
+ rise_delay=1p fall_delay=1p data_load=0 clk_load=0 set_load=0 reset_load=0)
.model div_word_high d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=1
+ rise_delay=1p fall_delay=1p data_load=0 clk_load=0 set_load=0 reset_load=0)
.model count0 d_lut(table_values="10101010101010101010101010101010101010101010101000101010101010101010101010101010101010101010101010101010101010101000101010101010101010101010101010101010101010101010101010101010101000101010101010101010101010101010101010101010101010101010101010101000101010101010101010101010101010101010101010101010101010101010101000101010101010101010101010101010101010101010101010101010101010101000101010101010101010101010101010101010101010101010101010101010101000101010101010101010101010101010101010101010101010101010101010101000"
+ rise_delay=1p fall_delay=1p input_load=0)
.model count1 d_lut(table_values="01100110011001100110011001100110011001100110011001100110011001100110011001100110001001100110011001100110011001100100011001100110011001100110011001100110011001100110011001100110011001100110011001100110011001100110001001100110011001100110011001100100011001100110011001100110011001100110011001100110011001100110011001100110011001100110011001100110001001100110011001100110011001100100011001100110011001100110011001100110011001100110011001100110011001100110011001100110011001100110001001100110011001100110011001100100"
+ rise_delay=1p fall_delay=1p input_load=0)
.model count2 d_lut(table_values="00011110000111100001111000011110000111100001111000011110000111100001111000011110000111100001111000011110000111100001111000011110000111100001111000001110000111100001111000011110000101100001111000011110000111100001101000011110000111100001111000011100000111100001111000011110000111100001111000011110000111100001111000011110000111100001111000011110000111100001111000011110000111100001111000011110000111100001111000001110000111100001111000011110000101100001111000011110000111100001101000011110000111100001111000011100"
+ rise_delay=1p fall_delay=1p input_load=0)
.model count3 d_lut(table_values="00000001111111100000000111111110000000011111111000000001111111100000000111111110000000011111111000000001111111100000000111111110000000011111111000000001111111100000000111111110000000011111111000000001111111100000000111111110000000011111111000000001111111100000000111111110000000001111111000000001111111100000000101111110000000011111111000000001101111100000000111111110000000011101111000000001111111100000000111101110000000011111111000000001111101100000000111111110000000011111101000000001111111100000000111111100"
+ rise_delay=1p fall_delay=1p input_load=0)
.model count4 d_lut(table_values="00000000000000001111111111111110000000000000000101111111111111100000000000000001101111111111111000000000000000011101111111111110000000000000000111101111111111100000000000000001111101111111111000000000000000011111101111111110000000000000000111111101111111100000000000000001111111101111111000000000000000011111111101111110000000000000000111111111101111100000000000000001111111111101111000000000000000011111111111101110000000000000000111111111111101100000000000000001111111111111101000000000000000011111111111111100"
+ rise_delay=1p fall_delay=1p input_load=0)
.ends div_behav

* ------------------------------------------------------------------ charge pump
* The pump sources v(icp) amperes on up and sinks it on dn while en is
* high, and sinks v(ibleed) while bleed is high. Both levels come from the
* pump bench's per-code table in the deck. mismatch is Idn/Iup - 1.
* tzero is the net charge of a cycle at zero phase over Icp (positive when
* the pump sources), delivered while both pulses are on, whose overlap
* lasts tboth.
.subckt cp_behav up dn icp ibleed en bleed out mismatch=0 tzero=0 tboth=300p
bpump 0 out i = v(en)*(v(icp)*(v(up)*(1 - 0.5*{mismatch}) - v(dn)*(1 + 0.5*{mismatch})
+ + {tzero/tboth}*v(up)*v(dn)) - v(ibleed)*v(bleed))
.ends cp_behav
