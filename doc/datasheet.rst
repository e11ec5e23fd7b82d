.. ---------------------------------------------------------------- datasheet.rst
.. Tusca capacitive sensor channel datasheet

=========================================
Tusca capacitive sensor channel, SKY130
=========================================

1. Description
==============

Tusca converts the differential capacitance of a MEMS sensor into a first-order return-to-zero
continuous-time sigma-delta bitstream. It is a hard macro for the SkyWater SKY130 process, clocked at
51.2 kHz, for a 100 Hz signal band (oversampling ratio 256). The sensor's common electrode is stepped
between ground and a 0.9 V reference once a clock. A fully differential charge amplifier and a
switched-capacitor gain stage turn the charge difference, less a 7-bit offset trim, into a held voltage. A
subthreshold voltage-to-current converter and a return-to-zero current DAC integrate onto a 15 pF
capacitor in the same window of each clock, and a StrongARM comparator closes the loop. The DAC's unit
current is the reference across a resistor that matches the converter's, so the density depends on
capacitor, resistor and time ratios only. A successive-approximation search (trim_sar) sets the offset
trim at reset, and a 3-bit gain code pin covers +/-12% in eight steps.

2. Block diagram
================

The diagram below shows the signal path and the trim loop.

::

   vref ──┬───────────────────────────────────────────────────────────┐
          │ com (0 / vref)                                            │ I_ref = vref / R_dac
    C1 ───┴─ sense_p ─┐                                               ▼
    C2 ───── sense_n ─┤► charge_amp ► gain_stage ► converter ─(conv)─► int ◄─(rz)─ current_dac
                      │      ▲ Cf 2 pF    ▲ gain[2:0]                    │ C_int 15 pF      ▲
         offset_trim ─┘      │            │                              ▼                  │
            ▲ code[6:0]      └── ib_ca ───┴── ib_gs ◄── bias ◄──────  comparator ──► bit ──┘
            └──────────── trim_sar ◄── clk, reset, bit
   clk, reset, clear ──► clock_gen ──► phi1, phi2, phi1d, phi2d, strobe, conv, rz, reset_int

3. Pins
=======

The analog channel has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V supply and ground
   * - vref
     - input
     - 0.9 V reference, drives the sensor's common electrode and sets the DAC current
   * - com
     - output
     - sensor common electrode, stepped between ground and vref once a clock
   * - sense_p, sense_n
     - inout
     - sensor halves C1 and C2
   * - clk
     - input
     - 51.2 kHz clock, 50% duty cycle
   * - reset
     - input
     - holds the amplifiers in autozero and the integrator at vref while the bias starts
   * - clear
     - input
     - resets the integrator to vref and skips the next DAC pulse, amplifiers running
   * - code[6:0]
     - input
     - offset trim code, t = (code - 64) x 10 fF subtracted from C1 - C2
   * - gain[2:0]
     - input
     - gain code, 0.88 to 1.12 times nominal in eight equal steps
   * - bit
     - output
     - bitstream, valid from shortly after the falling clk edge to the next falling edge

trim_sar has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - channel clock, sampled at the rising edge
   * - reset
     - input
     - asynchronous, active high, starts a search
   * - bit_in
     - input
     - the channel's bit
   * - code[6:0]
     - output
     - trim code to the channel, 64 during reset
   * - clear
     - output
     - integrator reset to the channel's clear pin
   * - done
     - output
     - high once the final code is held

4. Operating conditions
=======================

The channel is specified over the conditions below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Clock frequency
     -
     - 51.2
     -
     - kHz
   * - Reference vref
     -
     - 0.9
     -
     - V
   * - Sensor halves C1, C2
     -
     - 4
     -
     - pF
   * - Signal C1 - C2 (full scale)
     - -250
     -
     - 250
     - fF
   * - Static imbalance
     - -400
     -
     - 400
     - fF

Sign-off runs three corners: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and
capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low).

5. Electrical characteristics
=============================

The figures below come from the sign-off run of 2026-12-23 (``bash .ci/run`` in a fresh clone of commit
ea34526, ``signoff run signoff/tusca.toml``, 2603 s), on the later conv and rz window, the input
common-mode servo and the enlarged core devices. The front end, comparator and clock_gen are simulated from
their schematics with junction areas and estimated wire loads, and the core (converter and current DAC)
from its extracted layout. SNDR comes from the real-number model with parameters from block runs at each
corner. Each entry is the worst figure at the corner, and rows with mismatch run at typical with 10
fixed-seed samples at each imbalance.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Typical
     - Slow
     - Fast
     - Limit
     - Source
   * - Density error against 0.5 + cin / 500 fF
     - cin = -200, 0, +200 fF, 64 cycles, after trim
     - 0.0250
     - 0.0094
     - 0.0094
     - at most 0.04
     - schematic, extracted core
   * - SNDR
     - -1 dBFS tone at 23 Hz, 100 Hz band, 65536 cycles
     - 65.7 dB
     - 64.9 dB
     - 64.5 dB
     - at least 56 dB
     - model
   * - Model against transistors
     - density difference on the records above
     - 0.0156
     - 0.0156
     - 0.0156
     - at most 0.03
     - model and schematic
   * - Converter THD
     - 0.4 Vpp differential, 100 Hz
     - -79.8 dB
     - -67.5 dB
     - -76.2 dB
     - at most -60 dB
     - extracted
   * - Converter THD with mismatch
     - 10 samples
     - -76.1 dB
     -
     -
     - at most -60 dB
     - extracted
   * - Residual offset after trim
     - cimb = +/-400 fF, 10 samples each
     - 5.95 fF
     -
     -
     - at most 10 fF
     - schematic
   * - Offset before trim
     - cimb = +/-400 fF, 10 samples each
     - -427.4 to 406.4 fF
     -
     -
     - reported
     - schematic
   * - Gain change between trim codes
     - codes of +400 and -400 fF, same draw
     - 0.189%
     -
     -
     - at most 0.5%
     - schematic
   * - Input-referred noise
     - 100 Hz, estimate from .noise
     - 0.090 fF rms
     - 0.079 fF rms
     - 0.101 fF rms
     - at most 0.12 fF rms
     - schematic, extracted core
   * - Supply current
     - cin = 0
     - 25.02 uA
     - 22.35 uA
     - 29.04 uA
     - at most 34 uA (typical)
     - schematic, extracted core
   * - Integrator excursion
     - largest abs(v(int) - vref), cin = -200, 0, +200 fF
     - 0.195 V
     - 0.156 V
     - 0.259 V
     - at most 0.384 V
     - schematic, extracted core
   * - Lowest front-end node
     - every front-end net, two clock periods
     - -0.089 V
     - -0.063 V
     - -0.089 V
     - at least -0.2 V
     - schematic, extracted core
   * - Highest front-end node above vdd
     - every front-end net, two clock periods
     - 0.000 V
     - 0.000 V
     - 0.001 V
     - at most 0.2 V
     - schematic, extracted core
   * - Bias start-up
     - 10 us supply ramp, every bias within 1%
     - 30.8 us
     - 34.9 us
     - 27.0 us
     - at most 200 us
     - schematic, extracted core
   * - Phase margin, charge amplifier
     -
     - 89.4 deg
     - 89.9 deg
     - 89.2 deg
     - at least 60 deg
     - schematic
   * - Phase margin, gain stage
     -
     - 88.6 deg
     - 88.3 deg
     - 88.7 deg
     - at least 60 deg
     - schematic
   * - Phase margin, common-mode loops
     -
     - 76.2 deg
     - 76.6 deg
     - 75.5 deg
     - at least 45 deg
     - schematic
   * - Phase margin, converter input loops
     -
     - 72.6 deg
     - 71.5 deg
     - 73.5 deg
     - at least 45 deg
     - extracted
   * - Phase margin, reference loop
     -
     - 71.5 deg
     - 77.0 deg
     - 66.8 deg
     - at least 45 deg
     - extracted
   * - Comparator decisions
     - +/-5 mV to +/-0.2 V, after either prior decision
     - 0 wrong
     - 0 wrong
     - 0 wrong
     - 0 wrong
     - schematic, extracted core
   * - Phase margin, input common-mode servo amplifier
     -
     - 63.1 deg
     - 67.8 deg
     - 53.9 deg
     - at least 45 deg (project row)
     - schematic

The supply current at slow and fast is printed by the channel bench and is not a row of the
specification, which holds it at typical.

5.1 Margins over corners, mismatch and the sensor
-------------------------------------------------

The gain code is set once for each process corner, so the channel's gain must not depend on settling,
on the die's mismatch or on the sensor's total capacitance. conv and rz open together 2.2 to 2.9 us into
phi1 (2.77 us after the rising clk edge at typical), once the gain stage has settled, and close with phi1.
The table below gives the project rows that hold these margins, from the same sign-off run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Typical
     - Slow
     - Fast
     - Limit
     - Source
   * - Settling loss over the window
     - gain code 7, offset code 104, cin = +/-200 fF
     - 0.0165%
     - 0.0180%
     - 0.0174%
     - at most 0.2%
     - schematic, extracted core
   * - Gain change, both sensor halves moved together
     - +/-200 fF on each half, trim code of +/-400 fF
     - 0.093%
     - 0.109%
     - 0.126%
     - at most 0.3%
     - schematic, extracted core
   * - Trimmed offset change, both halves moved together
     - +/-200 fF on each half, trim code of +/-400 fF
     - 0.37 fF
     - 0.13 fF
     - 0.30 fF
     - at most 1 fF
     - schematic, extracted core
   * - Input common-mode servo gain over one cycle
     - from the first two cycles of the moved halves
     - 0.98 to 1.01
     - 1.02 to 1.05
     - 0.92 to 0.97
     - 0.5 to 1.5
     - schematic, extracted core
   * - Loop gain spread over mismatch, one sigma
     - 10 samples at each of cimb = +/-400 fF
     - 1.31%
     -
     -
     - at most 1% (not met)
     - schematic, extracted core

In the same run the model bench reached gain codes 3, 7 and 0 at typical, slow and fast. On the same
circuits these codes leave slope errors of -1.51%, +1.55% and +0.30% at 27 C (model bench runs of commit
c8c2df7, verification document, section 6). The slow and fast corners use the ends of the code's range,
because Cf is a MIM capacitor and the sensor is not, so the capacitor corner shows in the gain. With 5 pF
or 15 pF added from each sense node to ground the code moves by at most one (typical 3 and 4, slow 7 and
7). These runs are in the verification document, section 6.


6. Trim procedure and timing
============================

trim_sar runs once after reset with the sensor at rest. It holds clear for 32 cycles while the bias starts,
then sets each code bit from bit 6 down. For each bit it releases the integrator, discards the first
decision, counts the next 256 decisions in a 9-bit counter, and keeps the bit when at least 126 ones were
counted, which rounds the search to the nearest code. The integrator is cleared for 4 cycles between bits
and before the final code, after which done is asserted. done rises at the 1859th rising clk edge after
reset is released (36.3 ms at 51.2 kHz), counted on the model. One co-simulated transistor run of the
search at typical and +400 fF of imbalance reached done with code 104, the model's code, on the circuits
of 2026-12-22 (verification document, section 5). The residual offset after trim is the row offset_residual of section 5.

The gain code is not searched on chip. A Python procedure (model/trim.py) computes it on the model from the
densities at cin = -200 and +200 fF at 27 C and 1.8 V on each process corner, and the code is then held over
temperature and supply.

The gain and offset codes below are those that the model bench reached at each corner in the sign-off run
of section 5, and that the run's channel bench loaded (model, parameters from block runs of the schematic
front end and the extracted core). The slope errors and trim steps come from the model bench runs of commit
c8c2df7 (``signoff sim signoff/tusca.toml model --corner NAME``, 2026-12-23), whose circuits and benches are
those of the sign-off run and which reached the same codes: the slope errors are in the verification
document, section 6, and the trim steps are the trim_step of the parameter sets copied from those runs into
tests/cases. The gain code comes from the model at 27 C and 1.8 V on the corner's process, and the offset
code from trim_sar on the model at the corner with cimb = +400 fF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain code
     - Slope error left
     - Offset code
     - Trim step
   * - typical
     - 3
     - -1.51%
     - 103
     - 9.98 fF
   * - slow
     - 7
     - +1.55%
     - 95
     - 12.52 fF
   * - fast
     - 0
     - +0.30%
     - 114
     - 7.83 fF

The trim step is the model's, from the front-end runs at the corner's temperature and supply. It follows
the MIM capacitance of the trim cells against the off-chip sensor, which is why it is larger at slow
(capacitors high) and smaller at fast.

7. Clock duty-cycle sensitivity
===============================

The converter and the DAC integrate in one window inside phi1, so the gain does not follow the clock's duty
cycle. The channel at typical with cin = +200 fF and the codes of the 50% run (104 and 3) read the
densities below (schematic front end, extracted core, ``make duty``, earlier simulator settings of the
verification document, section 2).

.. list-table::
   :header-rows: 1

   * - Clock high time
     - Density over 64 cycles
     - Error against the ideal 0.9
   * - 45%
     - 0.875
     - 0.025
   * - 50%
     - 0.8906
     - 0.0094
   * - 55%
     - 0.8906
     - 0.0094

8. Logic implementation
=======================

trim_sar is synthesised, placed and routed by the kit's stock OpenROAD flow on sky130hd (flow/, bench
flow of the same sign-off run), timed on the ss_n40C_1v60 and ff_100C_1v95 libraries with a 5% derate
against the real 51.2 kHz clock. Its bench around the model (bench logic) runs 20 cases on the
parameters of each corner, and a reset test in Icarus checks that no output is unknown after reset.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells (standard cells, with taps and fill excluded from the area)
     - 264 (2232 um2)
   * - Die area
     - 5057 um2
   * - Worst setup slack
     - 9460.7 ns
   * - Worst hold slack
     - 0.302 ns
   * - Routing, DRC, antenna and electrical violations
     - 0
   * - Failing cases of the logic bench
     - 0 of 60
   * - Outputs unknown after reset
     - 0

9. Layout and area
==================

The drawn core (converter and current DAC, doc/core_layout.png) measures 283.96 um by 506.27 um
(143759 um2). It is DRC clean in KLayout's deck and Magic's full rules, matches its schematic in LVS, and is
simulated from its extraction (capacitance only) in every channel bench. The front end, comparator and
clock_gen are not drawn yet and are simulated from their schematics with estimated wire loads.

.. image:: core_layout.png

10. Curves
==========

Each curve below is drawn by ``make plots`` (doc/plots.py) from the sign-off run of section 5 and from the
model with the parameter files of tests/cases/.

Density against cin at the three corners, with the model as lines (1024 cycles) and the transistor records
as points (64 cycles, schematic front end and extracted core):

.. image:: density.png

The model's output spectrum at the worst corner (fast, -1 dBFS, 65536 cycles, Hann window):

.. image:: spectrum.png

The extracted converter's harmonics at the slow corner, its worst:

.. image:: converter_thd.png

11. Limits not met
==================

Every row of the specification is met in the sign-off run of section 5. The items below stay open in
signoff/pending, each with its reason.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - Loop gain spread over mismatch (project row)
     - 1.31% one sigma against 1%, after three recorded attempts on the DAC units, the converter's mirrors and
       the reference. The third read 0.66% before the input common-mode servo was added (design note 1.31).
   * - Run time of the channel bench
     - The counted channel run is about 2.5 times faster than with the earlier simulator settings, where a
       quarter of the earlier time was the aim. Three attempts are recorded.
   * - Drawn front end
     - The front end is simulated from its schematics with estimated wire loads. Its layout and its own
       sign-off configuration are not built yet.
   * - Start-up fault with the pull-up gate on vdd
     - Listed miss: supply coupling through the drawn wiring starts the reference, so row startup_bias does
       not catch it on the extracted core.
