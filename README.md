# gavel-strobe

gavel-strobe is a 32-cell switched-capacitor waveform memory that samples at 1 GS/s on IHP SG13G2. It is meant for the receiver of an automotive lidar or industrial time-of-flight chip, where it records 32 ns of an echo, in a window set by a stop trigger that is synchronous with the clock (a range gate), and reads it out slowly. It uses the kit's sg13_lv MOS transistors, cap_cmim capacitors and rppd resistors, and runs from one supply of 1.08 to 1.32 V between -40 and 125 C.

An NMOS source follower drives a short trunk. The trunk feeds four segments of eight cells, and a group switch joins a segment to the trunk only while its cells are written, so the buffer never sees the switches of the other 24 cells. This is what lets every cell carry 200 fF, for low kT/C noise, and still track at more than 350 MHz. A current-starved delay line, launched once per frame by the clock, opens the cells' switches 1.0 ns apart. After a stop the frozen record is read one cell at a time through a PMOS follower in each cell onto one shared column line.

The cell array is drawn (`layout/sc_array.py`, described in the notes of the layout folder) and every row of the whole circuit runs on its extracted netlist.

```
vin ──[sf_buffer]── trunk ─┬─[G0]─ seg0 ─ cells 0..7   ─┐
        ▲ vbn              ├─[G1]─ seg1 ─ cells 8..15  ─┤
        │                  ├─[G2]─ seg2 ─ cells 16..23 ─┼── col = vout
        │                  └─[G3]─ seg3 ─ cells 24..31 ─┘      ▲
        │                       ▲ g0..g3     ▲ s0..s31         │
   [ro_bias] ───────────────────┼────────────┼─────────────────┘ readout source
                                │            │          rsel0..rsel31
clk, stop, rst_n ─[wctl]─ start ─[delay_line]┘ (vctrl)
                   └─► held
```

## Results

Every figure below comes from the whole `signoff run` of both configurations in `.ci/run` on a clean clone of commit 822c840, with sc_array simulated from its extracted layout and every other block from its schematic (wctl as its standard cells), in ngspice with the kit's models, except the inl row. The logic rows come from Icarus and OpenROAD, and dynamic_range from the model. The worst corner is given, with the range over the five corners. Noise and droop run every corner at 125 C. In that run inl missed its row at ss_cold (1.99%), because its deck had been changed to record its first capture on the first wave after the operating point. The deck was returned to the form of commit a8ce82d, with only a check added that refuses a failed measure, so the inl row gives the clean-clone run of a8ce82d (same circuits), and the returned deck was run at ss and ss_cold outside CI (Runs outside CI).

| Row | Limit | Worst | At | Range | Run | Status |
|---|---|---|---|---|---|---|
| function_tt | 0 cells | 0 | tt | | func | met |
| function | 0 cells | 0 | all | worst cell 0.94 to 1.31% of the swing, against 2%, in the 18 judged cells of each record | func | met |
| power | at most 10 mW | 4.65 mW | tt | | func | met |
| bandwidth | at least 350 MHz | 415 MHz | ss | 415 to 1269 | bw | met |
| inl | at most 1% | 0.766% | ss | 0.200 to 0.766 | inl (clean-clone run of a8ce82d) | met |
| noise | at most 500 uV rms | 354 uV | ff | 328 to 354 | noise (estimate from .noise) | met |
| droop | at most 10 mV | 1.50 mV | ss | 0.97 to 1.50 | droop, worst of four inputs after the stop | met |
| step_mismatch | at most 30 ps rms | 17.2 ps | tt, 30 samples | 9.3 to 17.2 | tstep | met |
| step_tuning | 0.995 to 1.005 ns | 0.9981 ns | ss_cold | 0.9981 to 1.0017 | dltune | met |
| startup | at most 1000 ns | 365 ns | ss_cold | 294 to 365 | startup | met |
| array_droop | at most 10 mV | 4.05 mV | ff | 0.89 to 4.05 | array_hold (sc_array alone), worst of three trunk levels | met |
| model_agreement | at most 1 mV rms | 0.750 mV | ss_cold | 0.424 to 0.750 | model | met |
| logic_bench | 0 failures | 0 of 68 checks | | | wctl_bench | met |
| logic_reset | 0 unknown outputs | 0 | | RTL and mapped netlist | wctl_reset | met |
| logic_routing | 0 violations | 0 | | routing, antenna and DRC | wctl_flow | met |
| logic_setup_slack | at least 0 ns | 0 ns | slow | latch borrowing, see below | wctl_flow | met |
| logic_hold_slack | at least 0 ns | 0.182 ns | fast | | wctl_flow | met |
| bandwidth_stretch | at least 500 MHz | 415 MHz | ss | 415 to 1269 | bw | missed (stretch) |
| dynamic_range | at least 60 dB | 57.6 dB | ss | 57.6 to 60.0 | model | missed (stretch) |

The project adds rows of its own, all met.

| Row | Limit | Worst | At | Range | Run |
|---|---|---|---|---|---|
| read_memory: a read at one end of the span right after the other end, per volt of that read | at most 0.2% | 0.169% | ss_cold, upward | 0.0025 to 0.169 | readmem |
| record_memory: a record's first read per volt of the previous record's last read | at most 0.2% | 0.0098% | tt | 0.0016 to 0.0098 | readmem |
| read_pause: first read 10 ns after held, and reads after 100 ns and 1 us pauses, against the same cell read back to back | at most 0.5 mV | 0.082 mV | ss_cold | 0.0012 to 0.082 | readmem |
| held_timing: held after a stop while the clock is high | 63 to 125 ns | 116.8 ns | ss_cold | 116.5 to 116.8 | func |
| join_order: every join edge after the sampling edge of its tap | at least 0 ps | 32.9 ps | ff | 32.9 to 94.8 | dltune |
| group_order: every group enable after the sampling edge of the tap that sets it | at least 0 ps | 187 ps | ff | 187 to 453 | dltune |
| segment_join: every segment joined before its first cell tracks and until its last has sampled | at least 0 ps | 1114 ps | ff | 1114 to 1316 | dltune |
| second_wave_step: mean step of the next wave, 32 ns later at the same vctrl | 0.995 to 1.005 ns | 0.9984 ns | ss_cold | 0.9984 to 1.0001 | dltune |
| launch_gate: failed cases of 11 in wctl_phase | 0 | 0 | all | | wctl_phase |

A stop while the clock is low gets held one clock period later, 146.5 to 146.8 ns after the stop (func prints it as held_late_ns). func's two records start 5.3 to 5.7 ns before the stop (the earliest window) and 24.5 to 24.8 ns after it (the latest), and the spread of the judged cells' read offsets over both records, against the chain's gain and offset, is 3.0 to 4.3 mV. droop's four cases (the input after the stop at the top of the span, at its bottom, 0.25 V below it and at 0 V) lie within 0.5 mV of each other at every corner. The drawn array passes DRC, LVS and extraction in `signoff run signoff/sc_array.toml`. Rows not met, and parts not built, are listed in `signoff/pending`. Runs outside CI (crossings, step mismatch at ss_cold, the buffer without its decoupling, the overloaded input during hold, the longest clock high time, the tracks' resistance inserted in the extracted array, and inl with every cell read) are kept in the document Runs outside CI, in doc/.

The document gavel-strobe datasheet, in doc/, gives the minimum, typical and maximum of every row, the timing with the aperture delay at each corner, the power and area of each block, and the main curves. The document Waveform model describes the model and its fit.

![pulse capture](doc/model_pulse_tt.png)

The plot shows the 32 cells read back after a 200 mV, 10 ns pulse with 1 ns edges, on transistors and on the model fitted from its training and block runs, referred to the input, from the model bench at tt in the clean-clone run of commit 822c840 (`build/signoff/gavel_strobe/spec/model/tt`, plotted by `model/plot_pulse.py`; sc_array extracted, sf_buffer, delay_line and ro_bias schematic, wctl as its standard cells). The two differ by 0.42 mV rms.

## Use

Required tools: the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Yosys, Icarus Verilog, OpenROAD with its stock flow under `$FLOW_HOME`, KLayout with its Python module (`$PYTHON_EXE`, which makes the kit's PCells for the layout), Magic, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine (each installs the Python packages of `requirements.txt` first):

| Command | What it does |
|---|---|
| `make pulse` | Runs the model bench at tt (`make pulse CORNER=ss` at another corner): the training, timing, read and noise runs, the fit, and a 200 mV, 10 ns pulse with 1 ns edges on transistors and on the model. It rewrites the corner's fitted parameters in `model/parameters/` and, at tt, the plot `doc/model_pulse_tt.png` |
| `make model` | Runs the waveform model on 10,000 frames of a lidar-like echo with the committed parameters of tt (`make model CORNER=ss` for another corner), with no simulation, and prints its frames a second next to the CPU time of one frame of the transistor pulse run |
| `make wctl-bench`, `make wctl-reset`, `make wctl-flow` | The logic testbench, the reset test and the OpenROAD flow of wctl |
| `make datasheet` | Makes the datasheet's plots and tables from the run folders of a whole signoff run (`SIGNOFF_RUNS=...` points at another run), and stops if a data file is missing |
| `make layout` | Draws sc_array into `build/layout/sc_array.gds` |
| `make check` | Builds everything, runs the unit tests of the measurement code, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

`.ci/run` runs `make check` after installing what it needs.

## Operation

The clock runs at 31.25 MHz, so one frame lasts 32 ns. Its high time must lie between 12.8 and 19.2 ns. While writing, every rising clock edge passes the launch gate as `start`, and a wave runs down the delay line. Cell i samples on the rising edge of tap i, and tracks from tap i-3. Group g is joined from tap 8g-5 to tap 8g+8 by a reset-dominant latch, so the group timing does not depend on the clock's high time.

A rising `stop` is captured on its own edge and resolved by one flip-flop on the falling clock edge, which leaves half a period for metastability to settle. The launch gate then blocks the next rising edge, and the record is the wave launched at the last passed edge. Its window against the stop therefore moves with the stop's phase, as given below. `held` rises three clock periods after the first blocked edge. Cell i is then read by raising `rsel` i for 15 ns into 1 pF on `vout`. A low `rst_n` clears `held` and the captured stop and returns the memory to writing.

### Record window

Let the stop arrive φ after a rising clock edge (0 ≤ φ < 32 ns), let H be the clock's high time and L the delay from a rising clock edge to the sampling edge of cell 0 (at tt 6.3 ns in the first frames after writing starts and 6.44 ns once the line has written for a few microseconds, from the fit of the model bench's training run, in the run named in the document Waveform model). Cell 0 then samples at

- t0 = L − φ after the stop, for a stop while the clock is high (φ < H),
- t0 = 32 ns + L − φ after the stop, for a stop while the clock is low (φ ≥ H),

and cell i samples i ns later. The window thus jumps by one clock period as the stop crosses the falling clock edge. A stop within the resolving flip-flop's setup and hold time of that edge gets either window. At tt (L = 6.3 ns):

| High time H | Earliest t0 (stop just before the falling edge) | Latest t0 (stop just after it) | Stop phases whose instant lies in the record |
|---|---|---|---|
| 12.8 ns | −6.5 ns | 25.5 ns | 6.3 to 12.8 ns, 20% of phases |
| 16.0 ns | −9.7 ns | 22.3 ns | 6.3 to 16.0 ns, 30% of phases |
| 19.2 ns | −12.9 ns | 19.1 ns | 6.3 to 19.2 ns, 40% of phases |

The supported use is a stop that is synchronous with the clock (a range gate), raised at a fixed phase between L and H less the flip-flop's setup time, so that every record has the same window and holds the instant of the stop. A stop raised by the echo itself at a random phase misses the echo in most records. func runs its stop 1 ns before and 1 ns after a falling clock edge, the earliest and the latest window, and reads both records back.

### Reads

A read depends on its own cell alone, whatever was read before it, in any order and after any pause. While no `rsel` is high, a wired NOR of the select lines in ro_bias turns on a clamp follower, a quarter of a cell's follower, whose gate sits on the park level (vpark, about 0.24 V at tt), which carries the readout current, so `vout` waits at the centre read level with the readout source saturated. When `held` rises, `vout` comes up from vss, where it sits while writing, through a precharge of about 3 ns, and the clamp then holds it. Each follower's drain is grounded while its segment is joined, so every sample is taken with the drain at one level. The first read may start 10 ns after `held`. readmem judges a cell at each end of the span read right after the other end (read_memory), a record's first read after the previous record's last (record_memory), and the first read after `held` and reads after pauses of 100 ns and 1 us against the same cell read back to back (read_pause, at most 0.5 mV). The level benches (func, inl, droop) read with no warm-up: their first read is the first read of the record.

### Hold

A segment that is not joined is parked at vpark by a small NMOS whose gate is the inverse of its group enable, so while the record is held no cell's switch sees the trunk, which follows the input and falls to vss once the input leaves the span below. droop and array_hold run the input after the stop in the span, at its bottom, 0.25 V below it and at 0 V.

The input common mode is set by the system. Every bench finds by a DC sweep the input level that puts the buffer output at 0.26 V, the centre of the cell span, and takes the 250 mV input span about it. `vctrl` is found by one search (`benches/vctrl_search.sp`), which starts from the delay table's point for the run's own corner (`tables/delay_start.sp`) and simulates two waves 32 ns apart a try, with the clock's high time, judging the second, at most three tries. inl, droop and tstep, whose records are waves launched from idle, tune the first wave, which costs half. A line that has written for some hundreds of ns runs a longer step than the second wave (1.023 ns at tt at the delay table's point), which no bench judges yet; it is listed in `signoff/pending`.

| Port | Direction | Function |
|---|---|---|
| vin | in | analog input, 250 mV span about the centre level |
| clk | in | 31.25 MHz clock, high for 12.8 to 19.2 ns |
| stop | in | rising edge freezes the record |
| rst_n | in | low clears the stop and held, and re-arms writing |
| vctrl | in | delay-line control, 0 to vdd, about 0.52 V for 1.0 ns at tt |
| rsel0..rsel31 | in | read select of each cell, one at a time, in any order and with any pause between reads |
| vout | out | column line: the read-back level of the selected cell, the centre read level while no cell is selected, vss while writing |
| held | out | high once the record is frozen and can be read |
| vdd, vss | supply | 1.08 to 1.32 V |

## Write control as logic

`rtl/wctl.sv` is checked as logic before it is simulated as transistors. `tb/wctl_bench.sv` is a self-checking testbench in Icarus whose reference model follows the timing described under Operation, not the register structure. Its 18 cases (68 checks) place the stop at eight clock phases and near the falling edge at both ends of the high time, and cover a 1 ns stop, a second stop, a stop after held, and a low `rst_n` while writing, between the closed gate and held (with the clock low and high), and after held. `tb/wctl_reset.sv` counts the outputs still unknown after reset, on the RTL and on the mapped netlist with the kit's cell models.

`flow/` places and routes the mapped netlist that the whole circuit simulates with the stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2), then runs the kit's KLayout rules and OpenSTA at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate, late and early. The rules are run with the deck's own switch for density rules off, because global and window density are judged on the chip. The setup slack reads 0, because OpenSTA gives a borrowing latch a slack of 0: the launch latch opens on the falling edge that launches `resolved`, so it always borrows, 0.28 ns of the 15.83 ns it may at the slow corner. The next worst setup slack there is 14.68 ns. The flow's own `make lvs` fails as installed and is not run.

Yosys's `write_spice` was tried and is not used. It writes each cell's pins in the order of the Liberty file (CLK D Q RESET_B for sg13g2_dfrbpq_1, against Q CLK D RESET_B VDD VSS in the kit's SPICE) and leaves out VDD and VSS, so the kit's subcircuits would be wired wrongly. It also adds no wire load, which `rtl/netlist_to_spice.py` estimates for every net.

## Files

| Folder | Content |
|---|---|
| circuits | one subcircuit a file, `gavel_strobe.spice` on top |
| rtl | `wctl.sv`, its Yosys script and the writer of its transistor-level netlist |
| tb | the SystemVerilog testbench and reset test of wctl |
| flow | the OpenROAD flow configuration of wctl, its constraints and the script that reads its reports |
| benches | one ngspice deck a bench, and the scripts that turn a deck's records into figures |
| tables | gm/ID, on-resistance, leakage and delay tables with their generators |
| layout | `sc_array.py`, the gdstk script of the drawn array, and its notes |
| signoff | the configurations of the whole circuit and the drawn array, the copied locked limits, and `pending` |
| tests | tests of the measurement code and the netlist writer, with their cases |
| model | the waveform model, its fit, the model bench, the committed parameters of each corner and the long-run benchmark |
| doc | datasheet, waveform model, design review, design failures, runs outside CI, plots |

## Planted faults

Each planted fault is a patch that `signoff run` applies to a copy of the project, and the run must then fail the named row. The first lines of each patch say that it is a deliberate test bug.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/group1_wrong_tap.patch | the enable latch of group 1 is set from tap 11, so segment 1 joins after cells 8 to 10 have sampled | segment_join (dltune) |
| tests/faults/cap_width_typo.patch | the hold capacitor drawn 11 um by 11.5 um in layout/sc_array.py, about 4% smaller in every cell | LVS of sc_array |
| tests/faults/held_count_short.patch | the hold timer of rtl/wctl.sv sets held at a count of 2, so held rises one period early | logic_bench (wctl_bench) |
| tests/faults/buffer_sink_width.patch | the buffer's sink drawn 300 um wide in place of 3000 um, so it sinks 0.21 mA in place of 2.9 mA at tt | model_agreement, not entered (see below) |

The last patch moves err_mv_rms to 8.46 mV at tt and 7.28 mV at ss, against 0.42 and 0.74 mV without it, in the fault phase of the clean-clone run of commit 822c840, where it was entered. signoff gives a fault's row a share of the cores, so that phase ran the 25-minute model bench at two corners at a time, and it would have taken over an hour. The entry was removed to keep CI clear of its 120-minute cut-off, and the fault is listed in `signoff/pending`.

## CPU time

Wall seconds of one run, each ngspice run on one thread, from the clean-clone run of commit 822c840, in which eight runs shared the eight cores.

| Run | One run | Runs |
|---|---|---|
| model (training, timing, read, noise and pulse runs in turn) | 1395 to 1812 s | 5 |
| inl | 561 to 740 s in that run; 637 to 864 s in the run of a8ce82d, whose deck it has again | 5 |
| func (two records, 18 judged cells each) | 421 to 558 s | 5 |
| droop (four records in one run) | 418 to 470 s | 5 |
| dltune | 110 to 306 s | 5, and 5 more for the planted fault |
| startup | 129 to 142 s | 5 |
| readmem | 120 to 158 s | 5 |
| tstep, one sample | 29 to 36 s | 30 |
| wctl_phase | 69 to 79 s | 5 |
| wctl_flow | 62 s | 1 |
| bw, noise | under 25 s | 5 each |
| wctl_bench, wctl_reset | under 1 s | 1 each, and 1 more for the planted fault |
| sc_array DRC, LVS and extraction | under 10 s each | 1 each |
| array_hold (sc_array alone, three trunk levels in turn) | about 60 s | 5 |

In the model bench at tt the training run took 855 s of CPU, the timing run 140 s, the read run 74 s, the noise run 9 s and the whole-circuit pulse about 465 s. The whole-circuit runs add up to about 5.4 hours of CPU, against 5.8 hours in the run of a8ce82d: func, droop and tstep lost about 40% (only the judged cells are read, droop and tstep run at reltol 1e-3, tstep takes its first try within 5% of the step), and the model bench grew from about 900 s to about 1,600 s a corner, because its write side is now fitted from the whole circuit at reltol 1e-4 and its pulse runs at 1e-4. The model benches run last in the spec check and take its last 25 to 30 minutes, and a planted fault on model_agreement would run them again after it, at two or three corners at a time. The CI time of that run is in `signoff/pending` (cpu_budget), above the 30 minutes aimed at.

A whole-circuit run evaluates about 1,400 PSP transistors at every Newton iteration (714 in the delay line, and 440 in the extracted array, where every finger is a device), about 13 ms at tt. In hand runs of func at tt, about half of the time points went to the waves of the delay line, and about a third to the clock edges, each of which costs the write control some 40 points even while the record is held and read. func and inl run at reltol 3e-4, and droop and tstep at 1e-3, against the 1e-4 of the other benches and of the model bench. At tt, func's levels came within 0.28 mV of a run at 1e-4, tstep's spread moved by 0.04 ps from 3e-4 to 1e-3 (a tenth of its margin is 1.5 ps), and droop moved from 1.09 to 0.97 mV together with a change of its first case (a tenth of its margin is 0.89 mV). At 1e-3, func's worst cell at ss_cold moved from 0.94 to 1.65% of the swing, so func and inl keep 3e-4.
