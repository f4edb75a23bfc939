Input match and noise of the degenerated input
==============================================

The input of rumba-front is a series-resonant, inductively degenerated common-source stage. The 50 ohm source drives the off-chip gate inductor Lg (10.1 nH, Q = 40, so 3.87 ohm of series loss at 2.44 GHz) into rf_in. At rf_in the bench pad (100 fF) and the bottom plate of the DC block Cdc (60 fF, drawn on the pad side) load the node to ground. Cdc (70 x 70 um MIM, 9.84 pF) passes the signal to the gate of M1, which is biased through Rb (res_high_po, 30.2 kohm). M1 and the cascode M2 are nfet_01v8 with W = 200 um, nf = 40 and L = 0.15 um. The source inductor Ls is 0.88 nH with Q = 10 (1.35 ohm), and the drain inductor Ld is 5.7 nH with Q = 8 (10.9 ohm).

This page works the match and the noise factor by hand and sets each figure beside its simulation. Every simulated figure comes from ``signoff sim signoff/rumba_front.toml input_terms --corner tt`` on the schematic (calibrated code 39, 1.8 V, 27 C), unless the row names another run. That bench calibrates, holds the found code, and runs ``.op``, ``.noise`` at 2.44 GHz and ``.sp`` from 1.8 to 3.2 GHz. All noise figures are referred to 290 K by F290 = 1 + (F - 1) T / T0 with T = 300.15 K, so every noise share computed at the circuit temperature is multiplied by 1.035.

The drawn macro later put 71.5 fF on rf_in and 21.7 fF on the gate, and Lg became 9.1 nH to keep the match on the band (note *Input match moved by the drawn macro*). The figures on this page stay those of the schematic with 10.1 nH.

Note that the hand figures below are for the input before the DC source degeneration of M1, with Ls at 0.88 nH straight to vss. The source now passes through 16 ohm of kit poly bypassed by 9.8 pF, and Ls is 1.6 nH. At 2.44 GHz that network leaves about 6 ohm and -j5 ohm in series with Ls. The same bench on this revision (calibrated code 38) reads NF = 1.160 dB, a degeneration share of 0.0121, an Ls loss share of 0.0129, a gate-node impedance of 111.9 - j264.5 ohm and a -10 dB S11 bandwidth of 564 MHz. The note on mismatch attempt 2 gives the reasons for these sizes.

Operating point
---------------

You take the device figures from the operating point that the bench prints at the calibrated code. The capacitances are the intrinsic values of the kit's BSIM4 model plus its overlap terms.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Quantity
     - M1
     - M2
   * - Drain current
     - 4.965 mA
     - 4.965 mA
   * - gm, gmb, gds
     - 52.39, 8.22, 2.72 mS
     - 52.52, 4.57, 3.80 mS
   * - Vdseff
     - 0.114 V
     - 0.121 V
   * - Cgs (intrinsic 111.4 fF, overlap 49.3 fF)
     - 160.6 fF
     - 162.2 fF
   * - Cgd, Cgb
     - 49.1 fF, 40.0 fF
     - 48.0 fF, 36.4 fF
   * - Junctions Cbs, Cbd
     - 88.8 fF, 57.0 fF
     - 58.6 fF, 47.4 fF

Apart from the device, the gate node carries about 24 fF to ground: the 15 fF wire estimate in lna_core, 2.4 fF from the end of Rb and about 7 fF of enable_sw junctions.

Series-resonant match
---------------------

Without the pad, the input is a series RLC. Lg + Ls resonates with the gate capacitance at w0, and the real part gm Ls / Cgs must equal RS. The loaded quality factor and the -10 dB S11 bandwidth of a matched series RLC are

.. math::

   Q_L = \frac{\omega_0 (L_g + L_s)}{2 R_S}, \qquad
   B_{-10\,\mathrm{dB}} = \frac{f_0}{3 Q_L}

because ``|S11|`` = -10 dB where the detuning reactance reaches 2 RS / 3. With Lg + Ls = 10.98 nH this gives Q_L = 1.68 and a bandwidth of 483 MHz, which covers the 83.5 MHz band with room for the resonance shift of the corners. The resonance would need 387.5 fF at the gate and wT = RS / Ls = 5.7e10 rad/s (fT = 9.0 GHz).

The pad L-section
-----------------

The 160 fF at rf_in (pad and Cdc bottom plate) forms a low-pass L-section with Lg, which steps the 50 ohm source up. For an exact match, including the loss of Lg, the branch behind rf_in must present

.. math::

   Z_{branch} = \left( \frac{1}{R_S - R_{Lg} - j \omega_0 L_g} - j \omega_0 C_{pad} \right)^{-1}
              = 116.1 - j228.5\ \Omega

and, after the -j6.6 ohm of Cdc, the gate node must present 116.1 - j221.9 ohm. The pad therefore raises the resistance that the device must make from 50 ohm to about 116 ohm, and it also sets the source impedance that the gate sees for noise. Seen from the gate, the source with Lg and the pad is a Thevenin source of

.. math::

   Z_s = \left[(R_S + R_{Lg} + j \omega_0 L_g) \parallel \frac{1}{j \omega_0 C_{pad}}\right] + \frac{1}{j \omega_0 C_{dc}}
       = 134.0 + j214.5\ \Omega

whose noise voltage from RS alone is that of ``R_th = RS |Zpad / (RS + RLg + j w0 Lg + Zpad)|^2`` = 124.4 ohm. You use Zs and R_th in every noise term below.

What the device presents
------------------------

With the operating point above, wT = gm / Cgs = 3.26e11 rad/s (fT = 51.9 GHz), so the degeneration alone would give wT Ls = 287 ohm. The branch through Cgs is

.. math::

   Z_{dev} = R_{Ls} + \frac{g_m L_s}{C_{gs}} + j\left(\omega_0 L_s - \frac{1}{\omega_0 C_{gs}}\right) = 288.4 - j392.6\ \Omega

The gate node also has capacitance to ground that does not return through Ls: Cgb, the wire and switch capacitance, and Cgd with its Miller gain ``A = gm1 / |gm2 + gmb2 + gds2 + j w0 Cd1|`` = 0.857, where Cd1 = 331.8 fF is the total capacitance of the node between M1 and M2. Taken as a shunt, Cp = Cgb + Cgd (1 + A) + 24 fF = 155 fF. In parallel with Zdev this gives a gate-node impedance of 68.5 - j227.3 ohm, so the shunt divides the real part by about four. The device provides less resistance than the 116 ohm that the L-section needs, and the input at 2.44 GHz is 31.2 + j3.3 ohm (S11 = -12.6 dB) by hand.

Bandwidth
---------

Once the resistance at resonance R differs from RS, the -10 dB band narrows. The detuning reactance at the band edges is then

.. math::

   X_{10} = \sqrt{\frac{0.1 (R + R_S)^2 - (R - R_S)^2}{0.9}}, \qquad
   B_{-10\,\mathrm{dB}} = \frac{f_{res}\, X_{10}}{Q_{in} (R_S + R)}

where Q_in = w0 (dX/dw) / (2 (RS + R)) is the loaded Q of the whole input, pad included. The equation reduces to f0 / (3 Q_L) for R = RS. The hand model of this page (Lg, the pad, Cdc and the gate node above, evaluated over frequency) resonates at 2.412 GHz with R = 31.3 ohm and Q_in = 1.76, which gives a bandwidth of 313 MHz.

Noise factor term by term
-------------------------

Each term is the output noise power of one source over that of the 50 ohm source, at 300.15 K, and is then multiplied by T / T0.

Lg loss
   The loss resistor is in series with the source, so its share is R_Lg / RS = 3.87 / 50 = 0.0774, or 0.0801 at 290 K.

Gate resistance
   The kit's nfet_01v8 model has rgatemod = 0, so it contains no gate resistance. For the drawn device you take it from the kit's poly sheet resistance (48.2 ohm/sq). Forty fingers of 5 um, each contacted at both ends, give Rg = 48.2 x 5 / (12 x 0.15 x 40) = 3.35 ohm in the poly. The 80 poly contacts of the drawn M1 add 1.9 ohm and the feed about 0.5 ohm, so Rg is about 5.75 ohm. Rg is in series with the intrinsic gate, so its share is Rg / R_th = 0.046, or 0.048 at 290 K. The hand sums below were made for the poly alone (3.35 ohm, 0.028 at 290 K).

Ls loss
   A noise voltage at the source of M1 reaches the channel through Cgs, while the gate is held towards ground by Cp. The share is

   .. math::

      F_{Ls} - 1 = \frac{R_{Ls}}{R_{th}} \left| 1 + j \omega_0 C_p Z_s \right|^2

   The factor is 0.341, so the share is 0.0037 (0.0038 at 290 K). Without the gate shunt it would be R_Ls / R_th = 0.0108 (0.0112 at 290 K).

Rb
   Rb injects a noise current at the gate node, exactly where the source's Norton current enters, so its share is ``|Zs|^2 / (Rb R_th)`` = 63 970 / (30 243 x 124.4) = 0.0170, or 0.0176 at 290 K.

M1 channel
   The kit uses the holistic thermal noise model (tnoimod = 1), whose drain noise is S_id = 4kT [(beta (gm + gmb) + gds)^2 - theta^2 (gm + gmb + gds)^2] / (Id / Vdseff) with beta = 0.94 and theta = 0.26 from the model card. At this bias S_id = 4kT x 0.0755 S, so gamma = S_id / (4kT gm) = 1.44. With the gate shunt Cp the share is

   .. math::

      F_{ch} - 1 = \frac{S_{id}}{4kT\, g_m^2 R_{th}} \left| (1 + j \omega_0 C_p Z_s)(1 - \omega_0^2 L_s C_{gs}) + j \omega_0 C_{gs} Z_s \right|^2

   which reduces to the textbook gamma gm R_th (w0 / wT)^2 for Cp = 0. It gives 0.0907 (0.0939 at 290 K). The textbook form gives 0.0208.

Cascode, Ld and load
   M1 delivers ``Gm = gm Ys / [(Ys + Yp)(1 + ZLs (j w0 Cgs + gm)) + j w0 Cgs]`` = 0.0505 S of drain current per volt of the gate's Thevenin source, and the cascode passes ``c = (gm2 + gmb2 + gds2) / (gm2 + gmb2 + gds2 + gds1 + j w0 Cd1)`` of it, 0.954 in magnitude. The noise current of M2 reaches the drain only in the fraction 1 - c, which is 0.090 in magnitude, so its share is ``S_id2 |1 - c|^2 / (4kT R_th |Gm c|^2)`` = 0.0021 (0.0022 at 290 K). That estimate leaves out Cgd of M1. M2's noise moves the node d1 by 15.7 V per ampere, which reaches the gate through Cgd (49 fF) across the gate node's 296 ohm to ground, and M1 turns the 3.5 V/A at the gate into a further 0.145 of the noise current. The two parts are nearly in phase and add to 0.233, which gives a share of 0.0140 (0.0145 at 290 K). The loss of Ld and the 1 ohm damping resistor of the core feed act as a series voltage in the Ld branch, so their share is ``(R_Ld + R_feed) / |R_Ld + j w0 Ld|^2 / (R_th |Gm c|^2)`` = 0.0053 (0.0055 at 290 K). The 50 ohm load is left out, as in any two-port noise figure.

Summed without gate resistance, the hand terms give F - 1 = 0.216 at 290 K, so F = 1.216 and NF = 0.85 dB. With the gate resistance estimated for the drawn device they give F - 1 = 0.243 and NF = 0.95 dB. The noise budget of the architecture (rumba-front architecture, Budgets) has F - 1 = 0.42.

Hand figures against simulation
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 20 20 26

   * - Quantity
     - Hand
     - Simulated
     - Simulated figure
   * - Q_L of the series resonance (design formula)
     - 1.68
     - 1.69 at 2.378 GHz
     - input_q, f_res_ghz
   * - -10 dB S11 bandwidth, design formula f0 / (3 Q_L)
     - 483 MHz
     - 405 MHz (2.206 to 2.612 GHz)
     - s11_bw10_mhz, s11_low_ghz, s11_high_ghz
   * - -10 dB S11 bandwidth, hand model with pad and gate shunt
     - 313 MHz (R = 31.3 ohm, Q_in = 1.76)
     - 405 MHz (R = 35.5 ohm, Q_in = 1.69)
     - s11_bw10_mhz, r_res_ohm, input_q
   * - Resonance of the input
     - 2.412 GHz
     - 2.378 GHz
     - f_res_ghz
   * - gm, Cgs and fT of M1
     - used as printed
     - 52.39 mS, 160.6 fF, 51.9 GHz
     - m1_gm_ms, m1_cgs_ff
   * - Gate node impedance at 2.44 GHz (needed for a match: 116.1 - j221.9 ohm)
     - 68.5 - j227.3 ohm
     - 78.1 - j214.9 ohm
     - gate_r_ohm, gate_x_ohm
   * - Input impedance at 2.44 GHz
     - 31.2 + j3.3 ohm, S11 -12.6 dB
     - 36.2 + j7.3 ohm, S11 -14.8 dB
     - input.s2p of the same run
   * - Lg loss
     - 0.0801
     - 0.0801
     - share_lg_loss
   * - Gate resistance
     - 0.028 (drawn device, estimate)
     - 0 (none in the kit model)
     - share_m1_gate
   * - Ls loss
     - 0.0038
     - 0.0065
     - share_ls_loss
   * - Rb
     - 0.0176
     - 0.0177
     - share_rb
   * - M1 channel
     - 0.0939
     - 0.0757 (0.0745 id, 0.0012 rs and rd)
     - share_m1_channel, share_m1_source_drain
   * - M1 flicker at 2.44 GHz
     - 0
     - 0.0104
     - share_m1_flicker
   * - M1 body resistance network
     - 0
     - 0.0086
     - share_m1_body
   * - M2 cascode
     - 0.0145
     - 0.0189 (0.0021 of it flicker)
     - share_m2_cascode
   * - Ld loss and core feed
     - 0.0055
     - 0.0078
     - share_output_side
   * - Everything else (replica, DAC, comparator, supplies)
     - 0
     - 0.0006
     - share_rest
   * - F - 1 at 290 K, without gate resistance
     - 0.216
     - 0.226
     - noise_factor
   * - NF at 2.44 GHz, 290 K
     - 0.85 dB
     - 0.886 dB (.noise), 0.841 dB (signoff sim sp at tt, schematic)
     - nf_db

Where hand and simulation disagree
----------------------------------

Gate resistance
   The figures of this table come from the first schematic, which had no gate resistance, so the simulated share is 0. The section on the drawn core below gives the share with the drawn gate resistance in place.

Gate node real part, resonance and bandwidth
   The hand model treats Cgd of M1 as a Miller shunt at the gate. In the circuit Cgd returns to d1, whose voltage follows the drain current of M1 and not the gate voltage, so part of the Cgd current is in phase with the gate voltage and adds resistance. Solved node by node with Cgd returned to d1, the same small-signal model gives a gate node of 83 - j220 ohm, close to the simulated 78.1 - j214.9 ohm. The low hand resistance (31.3 against 35.5 ohm at resonance) is what narrows the hand bandwidth. The bandwidth equation above, fed with the simulated R = 35.5 ohm and Q_in = 1.69, gives 397 MHz against the 405 MHz read from the sweep. Note that in both hand and simulation the gate node makes less resistance than the 116 ohm that the pad L-section asks for, so the input resistance at resonance is 35.5 ohm and not 50 ohm. The resonance sits at 2.378 GHz, below the band, and S11 stays below -13.5 dB across the band.

Ls loss
   The Miller shunt also overstates how firmly the gate is held while the source moves. With Cgd returned to d1 the nodal solution gives 0.0061, against 0.0065 simulated. Without any gate shunt the hand share would be 0.0112.

M1 channel
   The hand value of 0.094 is 24 % above the simulated 0.076. The nodal solution with Cgd returned to d1 gives 0.072, so the Miller shunt explains most of the difference. The remainder is from parts that the hand model leaves out, such as the body network and the source and drain resistances. Note that the textbook form without the gate shunt (0.021) is low by a factor of 3.5, because the gate shunt is almost as large as Cgs.

Flicker and body noise
   The hand calculation takes flicker noise as zero at 2.44 GHz. The kit's flicker model (fnoimod = 1, ef = 0.84) extrapolates to 14 % of the channel noise power at 2.44 GHz, so .noise gives M1 a flicker share of 0.0104 and M2 one of 0.0021. ngspice's .sp analysis passes no flicker noise into its noise parameters, which is why the sp bench's nf_db at tt (0.841 dB) is 0.045 dB below the .noise result. The difference in F, 0.0126, matches the two flicker shares (0.0125). The body resistance network of the kit model (rbodymod = 1, 50 ohm per branch) adds 0.0086, which the hand calculation does not include.

Cascode and output side
   Without the Cgd path the cascode share would be 0.0022, nearly nine times below the simulation. With it the hand value is 0.0145 against 0.0189, of which 0.0021 is flicker. The nodal solution gives 0.0134 without flicker. An AC run of the noise deck with a 1 A test current across M2 (run outside the bench) put 3.85 V on the gate and 15.5 V on rf_out, which confirms the path. The same kind of run with the test current into the drain of M2 gave 69.6 V on rf_out, so the circuit delivers 0.066 A to the drain of M2 per volt of source EMF, against 0.076 A in the hand model. Every output-side share scales with the inverse square of that current, which raises the hand value of 0.0055 to 0.0072 against the simulated 0.0078.

The drawn core
--------------

The hand calculation and the table above belong to the first schematic of the input, with Ld = 5.7 nH and no gate resistance. Since then Ld has become 5.0 nH with a 0.80 pF Cout for linearity, lna_core has been drawn, and rumba_front places a kit poly resistor (res_generic_po, 5.75 ohm at typical) in series with the gate of M1 and with the gate of M2, sized from the drawn fingers and contacts. The input side is otherwise unchanged.

The noise terms of the kit's nfet_01v8 card are these. It carries the channel thermal noise in the holistic form (tnoimod = 1), which returns part of the channel noise to the gate with its correlation, the flicker noise (fnoimod = 1), the thermal noise of the body resistance network (rbodymod = 1) and of the source and drain resistances. It leaves out the gate resistance (rgatemod = 0), which the poly resistors above stand in for, the non-quasi-static channel (trnqsmod = 0, acnqsmod = 0), and the shot noise of gate tunnelling currents (igcmod = 0, igbmod = 0). The .sp analysis also passes no flicker noise into its noise figure.

``signoff sim signoff/rumba_front.toml input_terms --corner tt --schematic`` on this revision (code 39) gives the shares below. The bench names the schematic devices, so it runs on the schematic leaves, which no longer carry estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Share at 290 K
     - First schematic
     - This revision
   * - Lg loss
     - 0.0801
     - 0.0801
   * - Gate resistance of M1
     - 0
     - 0.0461
   * - Ls loss
     - 0.0065
     - 0.0072
   * - Rb
     - 0.0177
     - 0.0176
   * - M1 channel, flicker, source and drain, body
     - 0.0947
     - 0.0948
   * - M2 cascode and its gate resistance
     - 0.0189
     - 0.0211
   * - Ld loss and core feed
     - 0.0078
     - 0.0094
   * - Everything else
     - 0.0006
     - 0.0034
   * - F - 1
     - 0.226
     - 0.280
   * - NF
     - 0.886 dB
     - 1.071 dB

The gate resistance of M1 now costs 0.046 of F - 1, close to the hand value of 0.048 for 5.75 ohm. With the extracted lna_core and bias_dac the sp bench reads 1.077 dB at tt (run B of the README), against the specification's 4.0 dB and the stretch figure of 3.0 dB.

Running the bench
-----------------

You rerun every simulated figure of this page with::

   signoff sim signoff/rumba_front.toml input_terms --corner tt --schematic

The bench prints the operating point, the noise factor and nf_db, one ``share_`` line for each group of noise sources, share_sum (equal to F - 1), the gate node impedance, and the resonance, Q_in and -10 dB band of the input. It fails if the noise sources do not add up to the total output noise, if a group that must be present finds no source, or if the -10 dB band runs off the sweep. No row of the specification refers to it.
