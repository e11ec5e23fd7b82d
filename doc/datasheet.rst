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

@ELECTRICAL@

6. Trim procedure and timing
============================

trim_sar runs once after reset with the sensor at rest. It holds clear for 32 cycles while the bias starts,
then sets each code bit from bit 6 down. For each bit it releases the integrator, discards the first
decision, counts the next 256 decisions in a 9-bit counter, and keeps the bit when at least 126 ones were
counted, which rounds the search to the nearest code. The integrator is cleared for 4 cycles between bits
and before the final code, after which done is asserted. The search takes 1860 clock cycles (36.3 ms at
51.2 kHz), counted on the model. The residual offset after trim is the row offset_residual of section 5.

The gain code is not searched on chip. A Python procedure (model/trim.py) computes it on the model from the
densities at cin = -200 and +200 fF at 27 C and 1.8 V on each process corner, and the code is then held over
temperature and supply.

@CODES@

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

@LOGIC@

9. Layout and area
==================

The drawn core (converter and current DAC, doc/core_layout.png) measures 242.5 um by 391.3 um
(94893 um2). It is DRC clean in KLayout's deck and Magic's full rules, matches its schematic in LVS, and is
simulated from its extraction (capacitance only) in every channel bench. The front end, comparator and
clock_gen are not drawn yet and are simulated from their schematics with estimated wire loads.

.. image:: core_layout.png

10. Curves
==========

@CURVES@

11. Limits not met
==================

@PENDING@
