# Tusca

Tusca is a trimmed capacitive sensor channel for the SkyWater SKY130 process, delivered as a hard macro.
It converts the differential capacitance of a MEMS sensor (two 4 pF halves, +/-250 fF full scale, up to
+/-400 fF of static imbalance) into a first-order return-to-zero continuous-time sigma-delta bitstream at
51.2 kHz. The specification asks for 56 dB SNDR in a 100 Hz band from 1.62 to 1.98 V and -40 to 85 C.

The sensor's common electrode is stepped between ground and vref (0.9 V) once a clock. A fully
differential charge amplifier and a switched-capacitor gain stage turn the charge difference, less the
offset trim, into a held voltage. A subthreshold voltage-to-current converter and a return-to-zero
current DAC drive a passive 15 pF integrator in the same window of each clock, and a StrongARM
comparator closes the loop. The DAC unit current is vref across a res_high_po resistor that matches the
converter's, so the density depends on resistor and capacitor ratios only.

## 1. Block diagram

```
 vref ──┬───────────────────────────────────────────────────────────┐
        │ com (0 / vref)                                            │ I_ref = vref / R_dac
  C1 ───┴─ sense_p ─┐                                               ▼
  C2 ───── sense_n ─┤► charge_amp ► gain_stage ► converter ─(conv)─► int ◄─(rz)─ current_dac
                    │      ▲ Cf 2 pF    ▲ gain[2:0]                    │ C_int 15 pF      ▲
       offset_trim ─┘      │            │                              ▼                  │
          ▲ code[6:0]      └── ib_ca ───┴── ib_gs ◄── bias ◄──────  comparator ──► bit ──┘
 clk, reset, clear ──► clock_gen ──► phi1, phi2, phi1d, phi2d, strobe, conv, rz, reset_int
```

The cells are listed in the table below.

| Cell | Function | Source |
|---|---|---|
| charge_amp | com switches, folded-cascode OTA with SC CMFB, Cf = 2 pF, autozero, 4.0 pF compensation | xschem/charge_amp.sch |
| offset_trim | 7-bit array of 5 fF MIM pairs, t = (code - 64) x 10 fF | xschem/offset_trim.sch |
| gain_stage | SC amplifier, gain 1.78 x (0.88 + 0.24 k / 7) | xschem/gain_stage.sch |
| converter | lvt PMOS followers in local loops, R_conv = 200 kOhm, output (I_p - I_n)/8 | xschem/converter.sch |
| current_dac | reference loop with R_dac = 450 kOhm, start-up leg, bias sinks, RZ push and pull units, C_int | xschem/current_dac.sch |
| core | converter and current_dac, the cell to be drawn | xschem/core.sch |
| comparator | StrongARM latch with NOR output latch | xschem/comparator.sch |
| clock_gen | non-overlapping phases, delayed copies, windows and integrator reset | xschem/clock_gen.sch |
| channel | top level | spice/channel.spice |

## 2. Results

Every figure below comes from one `signoff run signoff/tusca.toml` (the run of `bash .ci/run`) on the
schematic netlists, with junction areas and estimated wire loads. No block is drawn yet, so no figure
is from an extracted layout, and the model does not exist yet.

RESULTS_TABLE

Rows that are not met stand in signoff/pending with their best figure and reason. That list also names
the parts of the specification that are not built yet: the model, trim_sar and its flow, the drawn core
and its configuration of kind analog, and the datasheet.

## 3. Use

Two commands do all the set-up and the work.

| Command | What it does |
|---|---|
| `make channel` | builds the netlists and runs the channel bench at the typical corner, printing the codes, the density and its error for cin = -200, 0 and +200 fF, and the supply current |
| `bash .ci/run` | installs what the project uses, builds every netlist from the xschem sources, runs the pytest tests, then `signoff run signoff/tusca.toml` whole, and prints signoff/pending |

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It judges
what the project has built and builds nothing itself. Only a run whose last line is SIGNOFF PASS is signed
off. While rows stand in signoff/pending the last line is SIGNOFF OPEN.

It also uses ngspice 45, xschem, the sky130A kit under $PDK_ROOT, GNU make, Python 3 with NumPy, and
pytest from PyPI.

## 4. Tree

| Folder | Holds |
|---|---|
| xschem/ | one schematic and symbol a cell, and the xschemrc that adds the kit |
| spice/ | channel.spice, the hand-written top level with the front_end subcircuit |
| benches/ | the ngspice decks and command benches, named as the benches of signoff/tusca.toml |
| model/ | measurement, trim and noise arithmetic in Python (the real-number model will join it) |
| signoff/ | tusca.toml, the copy of the locked limits, and pending |
| doc/ | design review table and design notes |
| tests/ | pytest tests, planted faults in tests/faults/, cases in tests/cases/ |
