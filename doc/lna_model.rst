The behavioural model lna_model
===============================

lna_model is a Verilog-A model of the calibrated rumba-front between rf_in, rf_out and vss, compiled with OpenVAF (``make model`` writes build/model/lna_model.osdi). It holds the degenerated input stage as a series branch behind the pad, a transconductance with a cubic term into the output network, and white noise sources. It is continuous-time only, so it carries no calibration: each corner gets its own parameter set, fitted to the transistors at the code that the calibration found there. The names follow the document *Input match and noise of the degenerated input*.

Equations
---------

The input node rf_in carries the bottom plate of Cdc (cbot). Cdc passes the signal to the gate node, which has the shunt Cp (Cgb, Cgd with its Miller gain, wires and switches) and the bias resistor Rb to ground. The series branch runs through Rg to the inner gate, through Cgs to the source, and through Ls with its loss R_Ls and the DC degeneration Rdeg, bypassed by Cdeg, to ground. The channel current

.. math::

   i_d = g_m v_{gs} + g_3 v_{gs}^3

flows from the drain to the source. The model carries it as

.. math::

   i_d = g_m V_{lim} \tanh\left(\frac{v_{gs}}{V_{lim}}\right), \qquad V_{lim}^2 = -\frac{g_m}{3 g_3}

whose series begins with exactly the cubic above, while it saturates instead of folding over at large v_gs. The source current is that of Cgs plus i_d, and the input has the real part gm Ls / Cgs of the series-resonant design. The drain node has Ld with its loss R_Ld to ground, a shunt gd and Cd (the cascode's output, M2's drain capacitance and the drain damping), and the series Cout to rf_out. The noise sources are the thermal noise of Rb, Rg, R_Ls, Rdeg and R_Ld, and the channel noise 4kT gamma gm between drain and source.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Parameter
     - Value
     - Source
   * - cbot, cdc, rb, rg
     - 60 fF, 9.84 pF, 30.2 kohm, 5.75 ohm
     - drawn values of rumba_front
   * - rls, rdeg, cdeg
     - 2.45 ohm, 16 ohm, 9.84 pF
     - loss of the 1.6 nH Ls with Q = 10 at 2.44 GHz, the source degeneration and its bypass
   * - ld, rld
     - 5.0 nH, 9.58 ohm
     - Ld and its loss for Q = 8 at 2.44 GHz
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

``signoff sim signoff/rumba_front.toml model --corner tt`` runs the model bench at one corner. It calibrates the whole IP (transistors, with sar_cal in Icarus), holds the found code, and runs the transistors three times: an S-parameter sweep of 25 points from 2.15 to 2.75 GHz, an S-parameter and noise run at 2.43, 2.44 and 2.45 GHz, and a two-tone transient of 70 ns (tones of -25 dBm, 50 ns analysed). The seven small-signal parameters are fitted by least squares to S11, S21 (weighted by its own magnitude) and S22 of the sweep, whose points miss 2.44 GHz. gamma is then set from two noise runs of the compiled model, since the noise factor is linear in gamma, and g3 from the intercept of the gate swing, corrected by the model's own two-tone run until it is within 0.05 dB of the transistors (at most four runs). The compiled model then runs in the same fixture as the transistors (Lg with Q = 40 and the 100 fF pad), and the bench prints:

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

Limits of the model
-------------------

The model holds one calibrated operating point. It has no supply, bias or enable pins, no start-up, and no dependence on temperature other than that of its noise sources, so a corner needs its own fit. Beyond its intercept the tanh is a guess of the shape of compression, which only the tt sweep of the transistors checks. Cgd of M1 and the reverse path are left out, so the model's S12 is zero and its K is not that of the circuit. The stability rows are judged on the transistors alone.

With the source inductor entered a decade large (the planted fault tests/faults/ls_decade.patch), the fitted model followed the circuit at tt (runs/model/ls-decade-tt.txt): S21 at 2.44 GHz fell from 15.97 dB to -1.03 dB on the transistors and to -1.07 dB in the model, and the fitted ls rose to 24.5 nH. That run used the bare cubic term, whose sweep did not reach 1 dB of compression, so it gave no P1dB and the bench exited with an error.
