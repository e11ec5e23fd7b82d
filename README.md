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
| gain_stage | SC amplifier, gain 1.92 x (0.88 + 0.24 k / 7) | xschem/gain_stage.sch |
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

The table below gives the worst figure over the corners that each row runs at (typical: tt, 1.8 V, 27 C;
slow: ss, 1.62 V, -40 C, res and cap high; fast: ff, 1.98 V, 85 C, res and cap low). All are from the
schematic, in the run of `signoff run signoff/tusca.toml` made on 2026-12-21 with this tree.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| density_typical, density error after trim | at most 0.04 | 0.0156 | | | met |
| density, density error after trim | at most 0.04 | 0.0156 | 0.025 | 0.697 | unmet at fast, pending |
| converter_thd | at most -60 dB | -72.9 dB | -67.0 dB | -65.4 dB | met |
| converter_thd_stretch | at most -66 dB | -72.9 dB | -67.0 dB | -65.4 dB | missed at fast (stretch) |
| offset_residual, 10 mismatch samples at +/-400 fF | at most 10 fF | 5.4 fF | | | met |
| offset_untrimmed, reported | | -424.6 to 418.9 fF | | | reported |
| noise, estimate from .noise | at most 0.12 fF rms | 0.100 fF | 0.092 fF | 0.109 fF | met |
| supply_current | at most 34 uA | 24.0 uA | | | met |
| charge_amp_stability | at least 60 deg | 90.8 deg | 91.2 deg | 90.6 deg | met |
| gain_stage_stability | at least 60 deg | 88.2 deg | 88.1 deg | 88.1 deg | met |
| common_mode_stability | at least 45 deg | 79.0 deg | 79.6 deg | 78.2 deg | met |
| converter_stability | at least 45 deg | 76.5 deg | 76.0 deg | 76.3 deg | met |
| reference_stability | at least 45 deg | 68.7 deg | 70.0 deg | 67.7 deg | met |
| startup | at most 200 us | 10.7 us | 10.9 us | 10.7 us | met |
| sndr, sndr_stretch, model_agreement | | | | | model not built, pending |
| logic_bench, logic_reset, flow rows | | | | | trim_sar not built, pending |

The channel bench found offset code 104 and gain code 6 at typical, 97 and 7 at slow, and 113 and 3 at
fast, from transistor-level runs of the front end and core with the integrator held at vref. The gain
code at typical sits above the planned 3 to 4 and the slow corner uses the end code, so the nominal gain
is to be re-centred.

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
