rumba-front datasheet
=====================

rumba-front is a 2.4 GHz low-noise amplifier for the 2.400 to 2.4835 GHz band of an industrial wireless sensor radio, on SKY130. Its core is an inductively degenerated cascode of nfet_01v8 devices behind an off-chip gate inductor. At every rising edge of en the IP calibrates its own bias current: a 1:4 replica of the core is compared with the chip's 50 uA reference by a StrongARM comparator, and SAR logic sets a 6-bit current DAC with a half unit until the replica carries 1.25 mA. The core then carries 5.0 mA, so gain and input match hold over process, supply and temperature.

Block diagram
-------------

::

   50 ohm --Lg (off chip, Q 40)--+-- rf_in --Cdc--+--Rb--+-- vb <-- bias_dac <-- iref (50 uA)
                 pad 100 fF      |                |      |           ^ code[5:0], half
                                 |            lna_core   |           |
                                 |   M1/M2 core, M1r/M2r replica --> cal_loads --> strongarm --> cmp
                                 |   Ls, Ld                             R_L, R_ref, R_D  ^ clk_cmp   |
                                 |   Cout --> rf_out                                     |           v
                                 |                                          sar_cal: code, half, swap, fast, done
   enable_sw: en low clamps the core gate, fast bypasses Rb while the gate settles

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description and levels
   * - rf_in
     - input
     - RF input at the gate side of the pad, after the off-chip Lg (10.1 nH, Q = 40); DC blocked on chip
   * - rf_out
     - output
     - RF output into 50 ohm, DC blocked on chip
   * - vdd_rf
     - supply
     - core drain supply, 1.62 to 1.98 V, carries the 5.0 mA core current
   * - vdd
     - supply
     - bias, replica, DAC, comparator and logic, 1.62 to 1.98 V
   * - vss
     - ground
     - one ground for RF, bias and substrate
   * - iref
     - input
     - 50 uA reference current sunk into the IP from the chip's bias generator
   * - en
     - input
     - enable, active high, CMOS levels of vdd; a rising edge starts a calibration, a low level resets at once
   * - clk
     - input
     - 10 MHz calibration clock, CMOS levels of vdd
   * - done
     - output
     - high once the calibration has finished and the code is frozen
   * - code[5:0]
     - output
     - calibrated DAC code, for test

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply vdd and vdd_rf
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Reference current iref
     -
     - 50 uA
     -
   * - Calibration clock
     -
     - 10 MHz
     -
   * - Source and load impedance
     -
     - 50 ohm
     -

The four corners of every figure below are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 85 C, high) and ff_cold (1.98 V, -40 C, low).

Start-up and calibration
------------------------

While en is low, the core gate and vb are clamped to vss, the DAC is off and the logic holds the reset code 100000. en is the asynchronous reset of every flop of sar_cal, and only its release is synchronised. After en rises, one step is taken per clock.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Phase
     - Cycles
     - Action
   * - Synchronise
     - 2
     - the release of en enters the clock domain
   * - Start-up
     - 4
     - fast is high, so Rb is bypassed and the DC block charges at the reset code
   * - Search A
     - 6
     - MSB first, the comparator decides on each falling clk edge
   * - Search B
     - 6
     - the same with swap high, so the comparator offset changes sign
   * - Hold
     - 2
     - the mean of both codes is applied (half = 1 where their sum is odd), fast stays high
   * - Done
     - 1
     - done rises, fast falls, the comparator clock stops and the code is frozen

done rises on the 21st rising clk edge after en, 2.053 us later at 10 MHz at every corner (cal bench, extracted, run F). The amplifier works from the reset code while a calibration runs, so an IP whose calibration never finishes still amplifies.

.. image:: figures/calibration.png

Electrical characteristics
--------------------------

Each figure is the least, typical and greatest over the four corners, with the corner in parentheses. The source column says where it comes from. Extracted means lna_core and bias_dac are simulated from their drawn layouts (capacitance only), while cal_loads, strongarm and enable_sw are schematic transistors with estimated wire loads. Model means the Verilog-A model lna_model, fitted at each corner to those transistors (the document *The behavioural model lna_model*).

.. include:: figures/electrical.rst

Small-signal response
---------------------

The S-parameters and the noise figure below are taken at the code that the calibration found at each corner, with Lg (Q = 40) and the 100 fF pad ahead of rf_in and 1 nH bond wires on both supplies. The noise figure is referred to 290 K and leaves out flicker noise, which the .sp analysis does not pass. The grey band is 2.400 to 2.4835 GHz.

.. image:: figures/sparameters.png

Linearity
---------

IIP3 with two tones at 2.440 and 2.460 GHz is -3.85 dBm at tt on the transistors (iip3 bench, run F). At the other corners the table above gives the model's IIP3 and 1 dB compression point, whose cubic term is fitted to a short two-tone run of the transistors at that corner. A single-tone sweep of the transistors at tt compresses by 1 dB at -14.10 dBm, against -13.50 dBm for the model (``make linearity``, recorded in runs/model/linearity-tt.txt), so the model's compression points are about 0.6 dB optimistic where the sweep checks them.

.. image:: figures/compression.png

Calibration accuracy
--------------------

The core current after calibration lies within 2.25 % of its 5.0 mA target on 40 fixed-seed mismatch samples at ss_cold (cal_mc bench, run F), against the specification's 6 %. The comparator's input-referred offset has a standard deviation of 2.59 mV over 40 samples at tt (cmp bench, schematic strongarm and cal_loads, run F), which the two searches of opposite polarity cancel. A longer run of 200 samples at ss_cold stays within 3.60 % (mean magnitude 1.02 %, run D in the document *Crossings and long mismatch run*).

.. image:: figures/mismatch.png

Supply current and enable
-------------------------

The power after calibration is 12.09 mW at tt and 1.8 V, of which the core draws its 5.0 mA from vdd_rf. With en low, the IP and its reference draw 50.1 uA from the supplies at tt. Nearly all of it is the 50 uA reference current, which the iref input mirror still sinks while the DAC is off. The table above gives it at every corner.

Layout and area
---------------

lna_core and bias_dac are drawn in Magic with the kit's device generators and pass DRC, LVS against their schematics and capacitance extraction (signoff/lna_core.toml and signoff/bias_dac.toml, run F). The rest of the IP is not drawn yet. Its largest parts are the MIM capacitors of the analog top and of cal_loads, whose plates add up to about 0.023 mm2, and sar_cal, which the stock flow places and routes on a 75.06 x 75.06 um die (flow bench, run F).

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Cell
     - Size
     - Contents
   * - lna_core
     - 41.5 x 18.5 um
     - M1 and M2 with the 1:4 replica interdigitated on a common centroid, end dummies, guard ring
   * - bias_dac
     - 136.0 x 81.4 um
     - 5 x 32 PMOS unit array with dummy ring, mirrors, MB and the bit switches
   * - sar_cal
     - 75.06 x 75.06 um
     - stock OpenROAD flow on sky130hd, routed with no violation

.. image:: layout/lna_core.png

.. image:: layout/bias_dac.png

Model
-----

A Verilog-A model of the calibrated amplifier is built by ``make model`` from model/lna_model.va. Its use, its parameters and its agreement with the transistors are described in the document *The behavioural model lna_model*.

Open items
----------

The datasheet states what the runs above measured. These points are not covered by them:

- Only lna_core and bias_dac are drawn. The other leaves, the analog top and sar_cal's routed block are not assembled into one layout, so the IP's area is not measured.
- At the crossing of fast transistors, 85 C, 1.62 V and high passives, K falls to 1.22 below 1 GHz (run C, document *Crossings and long mismatch run*). It stays above the specification's 1.
- Noise figures come from the .sp analysis without flicker noise, and the calibration transient carries no device noise, since ngspice's devices are silent in transient.
