The behavioural model lna_model
===============================

lna_model is a Verilog-A model of the calibrated rumba-front between rf_in, rf_out and vss, compiled with OpenVAF (``make model`` writes build/model/lna_model.osdi). It holds the degenerated input stage as a series branch behind the pad, a transconductance with a cubic term into the output network, and white noise sources. It is continuous-time only, so it carries no calibration: each corner gets its own parameter set, fitted to the transistors at the code that the calibration found there. It holds both modes of the IP, selected by a parameter, so one compiled model serves high and low gain. The names follow the document *Input match and noise of the degenerated input*.

Equations
---------

The input node rf_in carries the bottom plate of Cdc (cbot). Cdc passes the signal to the gate node, which has the shunt Cp (Cgb, Cgd with its Miller gain, wires and switches) and the bias resistor Rb to ground. The series branch runs through Rg to the inner gate, through Cgs to the source, and through Ls with its loss R_Ls and the DC degeneration Rdeg, bypassed by Cdeg, to ground. The channel current

.. math::

   i_d = g_m v_{gs} + g_3 v_{gs}^3

flows from the drain to the source. The model carries it as

.. math::

   i_d = g_m V_{lim} \tanh\left(\frac{v_{gs}}{V_{lim}}\right), \qquad V_{lim}^2 = -\frac{g_m}{3 g_3}

whose series begins with exactly the cubic above, while it saturates instead of folding over at large v_gs. The source current is that of Cgs plus i_d, and the input has the real part gm Ls / Cgs of the series-resonant design. The drain node has Ld with its loss R_Ld to ground, a shunt gd and Cd (the cascode's output, M2's drain capacitance and the drain damping), and the series Cout to rf_out. The noise sources are the thermal noise of Rb, Rg, R_Ls, Rdeg and R_Ld, and the channel noise 4kT gamma gm between drain and source.

Low-gain mode
~~~~~~~~~~~~~

low_gain = 1 selects the low-gain mode, and low_gain = 0 (the default) high gain. In low gain the gate node gets the switched shunt of the IP, Csh in series with R_sh to ground, where R_sh is the poly resistor RSH and the on-resistance of the switch MSH together. The channel current is split at the drain of M1:

.. math::

   i_{drain} = s \, i_d, \qquad i_{steered} = (1 - s) \, i_d

The source carries the whole i_d, because M1 sees the same cascode width and current in both modes. The steered part flows through M3 into its own drain node, whose MIM and 10 ohm to the core feed make it an AC ground, so the model returns it from vss. The channel noise is split in the same way. In high gain s is 1 and the shunt is open, and with s = 1 and Csh = 0 the low-gain equations give the high-gain model exactly.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Parameter
     - Value
     - Source
   * - cbot, cdc, rb, rg
     - 71.5 fF (rf_in to vss in the extraction), 9.84 pF, 30.2 kohm, 5.75 ohm
     - drawn values of rumba_front
   * - rls, rdeg, cdeg
     - 2.45 ohm, 16 ohm, 9.84 pF
     - loss of the 1.6 nH Ls with Q = 10 at 2.44 GHz, the source degeneration and its bypass
   * - ld, rld
     - 5.0 nH, 9.58 ohm
     - Ld and its loss for Q = 8 at 2.44 GHz
   * - csh, rsh
     - 0.49 pF, 586 ohm
     - CSH (15.5 x 15.5 um MIM) and RSH (357 ohm) in series with MSH on (126 ohm), from the kit's tt models (tests/cases/shunt_passives.sp, checked by tests/test_model.py)
   * - low_gain
     - 0 or 1
     - selects the mode
   * - share
     - fitted
     - S21 of the transistors in low gain, 2.15 to 2.75 GHz
   * - cgs, cp, gm, ls, cd, gd, cout
     - fitted
     - S11, S21 and S22 of the transistors, 2.15 to 2.75 GHz
   * - gamma
     - fitted
     - NF of the transistors at 2.44 GHz
   * - g3
     - fitted
     - IIP3 of the transistors, tones at 2.440 and 2.460 GHz

ls is fitted rather than taken from the drawn 1.6 nH, because the source lead of the drawn core and the feedback through Cgd add to it. The fit gives about 1.7 to 2.1 nH over the corners.

The model bench
---------------

``signoff sim signoff/rumba_front.toml model --corner tt`` runs the model bench at one corner. It calibrates the whole IP (transistors, with sar_cal in Icarus), holds the found code, and runs the transistors three times: an S-parameter sweep of 25 points from 2.15 to 2.75 GHz, an S-parameter and noise run at 2.43, 2.44 and 2.45 GHz, and a two-tone transient of 70 ns (tones of -25 dBm, 50 ns analysed). The seven small-signal parameters are fitted by least squares to S11, S21 (weighted by its own magnitude) and S22 of the sweep, whose points miss 2.44 GHz. gamma is then set from two noise runs of the compiled model, since the noise factor is linear in gamma, and g3 from the intercept of the gate swing, corrected by the model's own two-tone run until it is within 0.05 dB of the transistors (at most four runs). After the high-gain runs the same deck sets low_gain = 1 (alterparam and reset) and repeats the 25-point sweep and the centre run at the same code. share is then fitted by least squares to S21 of the low-gain sweep, weighted by its own magnitude as in the high-gain fit, with every other parameter held at its high-gain value. It is bounded to 0.01 to 1, and the bench ends with an error if the fit does not converge, if the share lands on a bound, or if any record of the transistors or the model is missing. The compiled model then runs in the same fixture as the transistors (Lg of 9.1 nH with Q = 40 and the 100 fF pad) in both modes, and the bench prints:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - s21_error_db
     - magnitude of model S21 less transistor S21 at 2.44 GHz (row model_s21)
   * - transistor_s21_db, model_s21_db
     - the two S21 figures at 2.44 GHz
   * - transistor_nf_db, model_nf_db
     - NF at 2.44 GHz referred to 290 K (equal by the fit of gamma)
   * - model_s21_min_db, model_s11_max_db
     - the model's band figures, 2.400 to 2.4835 GHz
   * - transistor_iip3_dbm, model_iip3_dbm
     - IIP3 of the short two-tone runs (equal within 0.05 dB by the fit of g3)
   * - model_p1db_dbm
     - input 1 dB compression of the model, from a single-tone sweep of -40 to +5 dBm in 1 dB steps
   * - s21_error_db_low
     - magnitude of model S21 less transistor S21 at 2.44 GHz in low gain (row model_s21_low)
   * - low_gain_share
     - the fitted share s
   * - transistor_s21_db_low, model_s21_db_low
     - the two S21 figures at 2.44 GHz in low gain
   * - transistor_s11_db_low, model_s11_db_low
     - S11 at 2.44 GHz in low gain (not fitted)
   * - transistor_nf_db_low, model_nf_db_low
     - NF at 2.44 GHz in low gain, referred to 290 K (not fitted)

Because the parameters are fitted to the transistors' own two-port, model_s21 shows that the equations and their compiled form reproduce the circuit at each corner, at a point between the fitted ones. It is not a prediction from device data alone. The model's P1dB is a prediction of the tanh that carries the cubic term, while the transistors' drain swing may compress sooner or later. The long record ``make linearity`` compares it with a single-tone sweep of the transistors at tt, ten levels of 70 ns each (runs/model/linearity-tt.txt). The transistors compress by 1 dB at -14.10 dBm available, against -13.50 dBm for the model, so the model's compression point is 0.6 dB optimistic at tt. The other corners have no transistor sweep.

Model S21 against the transistors (run F, lna_core and bias_dac extracted; the same figures are in runs/model/corners.txt):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Code
     - Transistor S21
     - Model S21
     - Error
     - Model IIP3
     - Model P1dB
   * - tt
     - 38
     - 15.97 dB
     - 15.98 dB
     - 0.009 dB
     - -3.85 dBm
     - -13.50 dBm
   * - ss_cold
     - 43
     - 16.00 dB
     - 16.01 dB
     - 0.012 dB
     - -4.09 dBm
     - -13.79 dBm
   * - ss_hot
     - 42
     - 14.41 dB
     - 14.41 dB
     - 0.005 dB
     - -4.58 dBm
     - -14.21 dBm
   * - ff_cold
     - 24
     - 17.88 dB
     - 17.91 dB
     - 0.025 dB
     - -4.39 dBm
     - -13.95 dBm

Both modes were run on this revision with every leaf from its schematic (``signoff sim signoff/rumba_front.toml model --corner tt,ss_cold,ss_hot,ff_cold --schematic -j 2``, schematic leaves; the printed lines are in runs/model/low-gain-corners.txt):

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 14 14 14 18

   * - Corner
     - Code
     - Error, high gain
     - Transistor S21, low gain
     - Model S21, low gain
     - Error, low gain
     - Share
   * - tt
     - 42
     - 0.006 dB
     - -2.02 dB
     - -2.13 dB
     - 0.101 dB
     - 0.197
   * - ss_cold
     - 46
     - 0.003 dB
     - -1.70 dB
     - -1.78 dB
     - 0.078 dB
     - 0.206
   * - ss_hot
     - 46
     - 0.016 dB
     - -2.72 dB
     - -2.81 dB
     - 0.099 dB
     - 0.220
   * - ff_cold
     - 28
     - 0.003 dB
     - -1.48 dB
     - -1.57 dB
     - 0.093 dB
     - 0.166

One model bench run at tt on the schematic leaves took 4.0 minutes and 3.9 CPU-minutes, and 4.9 minutes and 4.9 CPU-minutes in a second run while other simulations shared the machine (``/usr/bin/time -v signoff sim signoff/rumba_front.toml model --corner tt --schematic`` on this revision, both with the figures above).

Limits of the model
-------------------

The model holds one calibrated operating point. It has no supply, bias or enable pins, no start-up, and no dependence on temperature other than that of its noise sources, so a corner needs its own fit. Beyond its intercept the tanh is a guess of the shape of compression, which only the tt sweep of the transistors checks. Cgd of M1 and the reverse path are left out, so the model's S12 is zero and its K is not that of the circuit. The stability rows are judged on the transistors alone.

In low gain only the share is fitted. It is one real number for the whole sweep, while the magnitude of the transistors' low-gain S21 over the model's with s = 1 rises from 0.183 at 2.15 GHz to 0.209 at 2.75 GHz at tt. The model's low-gain S21 is therefore within 0.23 dB of the transistors' at the sweep points from 2.400 to 2.500 GHz at every corner, but up to 0.71 dB off at the ends of the sweep (ff_cold), read back from the fit sweeps of the run above. R_sh holds the switch's on-resistance at tt, so at the other corners the share also takes up the change of the shunt. S11 in low gain is not fitted: the model reads -10.2 dB at 2.44 GHz against -11.5 dB at tt, and -10.4 dB against -13.7 dB at ss_hot. S22 does not change with the mode in the model. gamma is fitted in high gain, and the model carries no noise of the cascodes M2a and M3 or of the drain shunt, which count for more when the gain is 18 dB lower, so its low-gain NF reads 4.3 to 4.6 dB below the transistors' and must not be used. g3 is the high-gain fit, and no low-gain two-tone or compression run of the model has been compared with the transistors.

With the source inductor entered a decade large (the planted fault tests/faults/ls_decade.patch), the fitted model followed the circuit at tt (runs/model/ls-decade-tt.txt): S21 at 2.44 GHz fell from 15.97 dB to -1.03 dB on the transistors and to -1.07 dB in the model, and the fitted ls rose to 24.5 nH. That run used the bare cubic term, whose sweep did not reach 1 dB of compression, so it gave no P1dB and the bench exited with an error.
