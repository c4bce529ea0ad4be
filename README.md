# viomonitor

viomonitor is a 7-bit current-input ADC hard macro on SKY130 for the optical-power monitor of a transceiver. It digitizes 0 to 10 uA of monitor-photodiode current at 1 MS/s and then sleeps in power-down until the next burst. The first valid code comes within 10 us of power-down release at every corner.

## 1 Design

The signal path is a current-mode pipeline of seven 1-bit slices. Each slice holds its residue in a cascoded switched-current sample-and-hold, doubles it in a common-centroid 2:1 mirror, compares the doubled current with a reference current and subtracts that reference when its decision is 1. An input conveyor holds IIN at 0.5 V and delivers twice the photocurrent on top of a 10 uA pedestal. A bias block turns the reference current at IREF into every current in the macro, and a SystemVerilog sequencer makes the sample phases, handles wake-up and aligns the seven decisions into one code.

The block diagram below shows the signal path and the sequencer.

```
 IIN    +-----------+ Ib+2Iin +---------+  +---------+  +---------+       +---------+
 --->---| conveyor  |-------->| slice 1 |->| slice 2 |->| slice 3 |- ... -| slice 7 |
        +-----------+         +---------+  +---------+  +---------+       +---------+
              ^                    | d1         | d2 (matched) | d3             | d7
 IREF   +-----------+  sources     v            v              v                v
 --->---|   bias    |======> +-----------------------------------------------------+
        +-----------+ PD     |   sequencer: wake-up, phases, polarity, alignment   |-> CODE[6:0]
 PD, CLK ------------------->+-----------------------------------------------------+-> VALID
```

The sample-and-hold memory is also the input device of the 2:1 mirror, so the doubled current exists from the first instant of the hold. The comparator reads the slice's own residue node, so slice 1's mirror error becomes a gain error with no DNL weight. Slices 2 and 3 carry most of the DNL weight and use a large matched mirror, while slices 1 and 4 to 7 use a small fast one. Every internal current rides on the 10 uA pedestal, so no memory transistor runs near zero current. The reasons and the error budget are given in the viomonitor architecture, sections 1 and 6.

## 2 Results

The rows are judged at the corners below, and VDDA and VDDD are set to the same voltage.

| Corner  | Process | Supply | Temperature | Resistors and capacitors |
|---------|---------|--------|-------------|--------------------------|
| tt      | tt      | 1.80 V | 27 C        | typical                  |
| ss_cold | ss      | 1.62 V | -40 C       | high                     |
| ff_hot  | ff      | 1.98 V | 85 C        | low                      |

The table below holds one row for each locked row of the specification. Each figure comes from one `signoff run signoff/viomonitor.toml` at commit 9c9fd81, in a fresh clone by .ci/run, and the worst value over the row's corners comes first. Rows that are not met stand in signoff/pending with their reasons. The source column says whether the figure comes from the schematic, the extracted layout, the model or the logic. Codes are judged against the current that enters IREF, read by a 0 V source at the pin, which sits at 0.729 V at tt, 0.768 V at ss_cold and 0.697 V at ff_hot (static) and takes 10.107, 10.085 and 10.128 uA from the bench's 10 uA source with 10 MOhm.

| Row                | Limit             | Corners                        | Bench         | Source                             | Figure                                                    |
|--------------------|-------------------|--------------------------------|---------------|------------------------------------|-----------------------------------------------------------|
| convert_typical    | ≤ 1 LSB           | tt                             | static        | schematic                          | 0 LSB at tt, every code centre exact, met                 |
| static_codes       | ≤ 1 LSB           | every corner                   | static        | schematic                          | 0 LSB at every corner, met                                |
| doubling_gain      | 1.994 to 2.006    | every corner                   | gain          | schematic until the slice is drawn | 1.99834 at ss_cold, 1.99835 at ff_hot, 1.99959 at tt, met |
| wake_time          | ≤ 10 us           | every corner                   | wake          | schematic                          | 8.41 us at every corner, met                              |
| wake_time_stretch  | ≤ 5 us (stretch)  | every corner                   | wake          | schematic                          | 8.41 us at every corner, missed                           |
| powerdown_current  | ≤ 3 uA            | every corner                   | powerdown     | schematic                          | 0.39 uA at ss_cold, 0.31 at ff_hot, 0.080 at tt, met      |
| supply_current     | ≤ 1000 uA         | tt                             | power         | schematic                          | 918.9 uA at tt (910.5 VDDA, 8.4 VDDD), met                |
| conveyor_stability | ≥ 45 deg          | every corner, cpd 0.5 and 4 pF | conveyor_loop | schematic                          | 60.4 deg at ff_hot with 4 pF, met                         |
| dnl_high           | ≤ 0.75 LSB        | tt, 40 seeds                   | model         | model                              | 0.405 LSB worst of 40 samples, met                        |
| dnl_low            | ≥ -0.75 LSB       | tt, 40 seeds                   | model         | model                              | -0.319 LSB worst of 40 samples, met                       |
| missing_codes      | 0                 | tt, 40 seeds                   | model         | model                              | 0 in every sample, met                                    |
| sndr_nyquist       | ≥ 40 dB           | every corner                   | model         | model                              | 41.52 dB at ss_cold, 41.56 at ff_hot, 41.63 at tt, met    |
| model_agreement    | ≤ 1 LSB           | every corner                   | agreement     | model against schematic            | not yet run                                               |
| sequencer_checks   | ≥ 100             | one run                        | sequencer     | logic, RTL in Icarus               | 195,831 checks, met                                       |
| sequencer_failures | 0                 | one run                        | sequencer     | logic, RTL in Icarus               | 0, met                                                    |
| sequencer_reset    | 0 unknown outputs | one run                        | sequencer     | logic, RTL in Icarus               | 0, met                                                    |
| setup_slack_slow   | ≥ 0 ns            | slow Liberty, 5% derate        | flow          | logic, routed netlist              | 46.43 ns, met                                             |
| hold_slack_slow    | ≥ 0 ns            | slow Liberty, 5% derate        | flow          | logic, routed netlist              | 0.843 ns, met                                             |
| setup_slack_fast   | ≥ 0 ns            | fast Liberty, 5% derate        | flow          | logic, routed netlist              | 48.79 ns, met                                             |
| hold_slack_fast    | ≥ 0 ns            | fast Liberty, 5% derate        | flow          | logic, routed netlist              | 0.096 ns, met                                             |
| route_violations   | 0                 | one run                        | flow          | logic, routed netlist              | 0 (routing DRC, antenna nets and pins), met               |

The model takes the conveyor's lag as a function of photocurrent and its full scale from the IREF pin current of its own characterisation. Its nominal runs give a DNL within 0.16 and -0.21 LSB at every corner with no missing code. The 40 samples carry the operating points of their draws, and the dynamic terms (charge injection, decision error, settling) enter the nominal runs only. The DNL rows bind at every corner, but the DNL of the 40 samples at ss_cold and ff_hot is not yet measured with each sample's transient on the same draw as its operating part: `make mismatch-corners` runs the transient part on its own copy of the bias, sender and receiver cells, which draws its own mismatch (design notes, section 2.20). That row stands in signoff/pending as mismatch_corners.

The project adds its own rows for the blocks, listed below from the same run. Each unmet one stands in signoff/pending.

| Row                              | Limit     | Corners               | Bench         | Source    | Figure                                                      |
|----------------------------------|-----------|-----------------------|---------------|-----------|-------------------------------------------------------------|
| sndr_margin                      | ≥ 41 dB   | every corner          | model         | model     | 41.52 dB at ss_cold, met                                    |
| input_path_harmonics             | ≤ -54 dBc | every corner          | input_path    | schematic | -58.35 dBc at ff_hot, -58.76 at tt, -59.01 at ss_cold, met  |
| powerdown_budget                 | ≤ 1.5 uA  | every corner          | powerdown     | schematic | 0.39 uA at ss_cold, met                                     |
| step                             | ≤ 1 LSB   | every corner          | step          | schematic | 0 LSB at every corner, met (20 uA itself reads 42 or 58, listed) |
| bias_loop_peaking                | ≤ 0.3 dB  | every corner          | bias_loop     | schematic | 0 dB at every corner, met                                   |
| bias_copies                      | ≤ 0.3 %   | every corner          | bias_settling | schematic | 0.245% at ff_hot, 0.141 at ss_cold, 0.037 at tt, met        |
| bias_settling                    | ≤ 0.05 %  | every corner          | bias_settling | schematic | 0.014% at ss_cold, 0.0092 at ff_hot, 0.0026 at tt, met      |
| sh_tracking                      | ≤ 0.1 %   | every corner          | sh_tracking   | schematic | 0.0966% at ff_hot, 0.049 at tt, 0.011 at ss_cold, met       |
| sh_stress                        | ≤ 1.98 V  | every corner          | sh_tracking   | schematic | 2.81 V at ff_hot, 2.68 at tt, 2.65 at ss_cold, on the sh_tracking bench, unmet; in the whole converter the first tracks after a power-down stress the boosted switches and dummies further, and that case fails by more |
| comparator_resolution            | 0 wrong   | every corner          | comparator    | schematic | 0 wrong decisions of 12 at every corner, met                |
| comparator_resolution_low_supply | 0 wrong   | every corner, 1.62 V  | comparator    | schematic | 0 wrong decisions of 12 at every corner, met                |
| stage_swing                      | ≤ 135 mV  | every corner          | stage_swing   | schematic | 131.4 mV at tt, 127.0 at ff_hot, 52.1 at ss_cold, met       |
| stage_kick                       | ≤ 56 uV   | every corner          | stage_swing   | schematic | 14.2 uV at ss_cold, 4.0 at ff_hot, 2.2 at tt, met           |
| slice_saturation                 | 0         | every corner          | slice_op      | schematic | 0 devices at every corner, met                              |
| mirror_ratio_slice2              | ≤ 0.14 %  | tt, sigma of 40 seeds | model         | schematic | 0.124%, met                                                 |
| mirror_ratio_slice3              | ≤ 0.14 %  | tt, sigma of 40 seeds | model         | schematic | 0.135%, met                                                 |
| source_unit                      | ≤ 0.1 %   | tt, sigma of 40 seeds | model         | schematic | 0.124%, unmet                                               |

Three planted faults are caught in the same run: the conveyor's compensation capacitor at a quarter of its area by conveyor_stability (23.7 deg at ff_hot with 4 pF), the matched slices' output units 3% short by sndr_nyquist (35.73 dB at tt), and D4 captured without inversion by the sequencer bench (22,800 failures). The run took 23 min 39 s of wall time on 8 cores with all 8 loaded, and its 101 bench runs 132.2 core-minutes of loaded wall time, with each fault's simulations counted once. The 40 model samples with the three nominal runs take 30.3 of them, the three static runs 20.8, step 10.7, wake 9.7, the three faults 9.0, sh_tracking 9.0, input_path 8.5, stage_swing 8.3 and the power bench 7.2 in its two runs. At the two-thirds of its idle work that a loaded core does (the viomonitor architecture, section 9), that is about 88 idle core-minutes. The same figures came from an earlier run of the same netlists at commit 0d7139e, which failed only because two rows on the pending list were met.

The stretch row is printed and gates nothing. The model takes its block parameters from simulations at the same corner. Its sampling noise is an estimate from `.noise`, because ngspice has no periodic noise analysis.

## 3 Ports

The macro has the pins listed below. VDDA and VDDD both range from 1.62 to 1.98 V. There is one ground, because two grounds that both tap the substrate are one net.

| Pin       | Direction | Domain | Function                                                          |
|-----------|-----------|--------|-------------------------------------------------------------------|
| IIN       | analog in | VDDA   | photodiode cathode, held at 0.5 V, 0 to 10 uA drawn out of it     |
| IREF      | analog in | VDDA   | 10 uA reference current into the pin, sets full scale             |
| CLK       | in        | VDDD   | 16 MHz master clock, 16 ticks of 62.5 ns per conversion           |
| PD        | in        | VDDD   | power-down, active high, also resets the sequencer asynchronously; PD must be held high while the supplies rise, because it is the sequencer's only reset |
| CODE[6:0] | out       | VDDD   | output code, CODE[6] from slice 1                                 |
| VALID     | out       | VDDD   | high for one CLK cycle when CODE is new                           |
| VDDA      | supply    |        | analog supply                                                     |
| VDDD      | supply    |        | digital supply                                                    |
| VSS       | supply    |        | common ground                                                     |

The photodiode and the reference source may stay on in power-down. IIN is then shorted to VSS and IREF is shunted to VSS, so neither current reaches VDDA.

## 4 Timing

### 4.1 Conversion

A conversion lasts 16 ticks of CLK. Odd slices work in ticks 0 to 7 and even slices in ticks 8 to 15. The sequencer drives the phases in the table below, each through a phase driver from VDDA. Every phase comes straight from a flip-flop, so it is high for whole ticks.

| Tick     | Phase high              | Action                                                                |
|----------|-------------------------|-----------------------------------------------------------------------|
| 0        | reset_odd               | odd S/H holds, residue node clamped, comparator inverters auto-zeroed |
| 1        | compare_odd             | residue node integrates, latch decides at the end of the tick         |
| 2 to 7   | transfer_odd            | residue flows into the next S/H, which samples                        |
| 8        | reset_even              | as tick 0, even slices                                                |
| 9        | compare_even            | as tick 1, even slices                                                |
| 10 to 15 | transfer_even, track_in | as ticks 2 to 7, even slices, and S/H 1 tracks the conveyor           |

The input is sampled at the end of tick 15, when S/H 1 stops tracking. Slice k latches its decision D_k 2 + 8 (k - 1) ticks later, at the end of its compare tick, and holds it for 16 ticks. The sequencer captures D1, D3, D5 and D7 at the edge that starts tick 4 and D2, D4 and D6 at the edge that starts tick 12. Even slices work on complemented residues, so their decisions are inverted on capture. For the sample taken before period p, D1 and D2 arrive in period p, D3 and D4 in p+1, D5 and D6 in p+2 and D7 in p+3.

CODE is presented at the edge that starts tick 5 of period p+3, 53 ticks (3.31 us) after the sampling instant. VALID is high for that one tick and CODE holds until the next code. CODE[6] is the bit of slice 1.

### 4.2 Wake-up

PD high resets every register of the sequencer at once. PD must be held high while the supplies rise, because it is the sequencer's only reset. Its falling edge passes two synchroniser flip-flops, the last of which drives pd_analog. The release edge is therefore the second rising CLK edge after PD falls. Wake-up then runs in the order below, with the sequencer's default parameters SETTLE_TICKS = 80 and BOOST_TICKS = 32, both set from bias_settling at ss_cold.

| Event                                                  | Ticks after release | Time after release |
|--------------------------------------------------------|---------------------|--------------------|
| pd_analog falls, boost rises, the phase counter starts | 0                   | 0                  |
| boost falls, the bias fast-start leg turns off         | 32                  | 2.0 us             |
| first settled sampling instant                         | 80                  | 5.0 us             |
| first VALID                                            | 133                 | 8.31 us            |

The counter starts at tick (16 - SETTLE_TICKS mod 16) mod 16, which is tick 0 here, so the end of a tick 15 falls exactly SETTLE_TICKS ticks after release. The phases run from the release edge, so the pipeline flushes while the bias settles. The eight code presentations that come before the first settled sample reaches the output are dropped, with VALID low and CODE left at 0. Counted from the RTL, and checked tick by tick by the sequencer testbench, the first valid code comes 134 to 135 ticks after the fall of PD, 8.38 to 8.44 us, against the specification's 10 us. The bias lines settle within 0.05% about 4 us after release at every corner, so the count leaves about 1 us of margin and is kept a multiple of 16. The stretch goal of 5 us needs SETTLE_TICKS of 24 or less.

A PD pulse of any length, even shorter than a tick, restarts the whole sequence.

### 4.3 Sequencer in ngspice

Decks simulate the sequencer RTL in Icarus through ngspice's d_cosim code model. The subcircuit viomonitor_sequencer_cosim in benches/sequencer_cosim.inc wraps it with these ports, in order: clk, pd, d1 to d7, pd_analog, boost, reset_odd, compare_odd, transfer_odd, reset_even, compare_even, transfer_even, track_in, code0 to code6, valid, vddd and vss.

Its inputs switch at vddd/2 and its outputs swing from 0 to vddd, where vddd is the global parameter that signoff sets for each corner. The node vddd is not loaded. Every bridge and gate has 0.2 ns edges, and a CLK edge reaches the outputs about 0.6 ns later. A deck must hold pd high from time 0, and the sequencer is then reset at about 1 ns. A deck can hold only one instance.

The compiled design build/sequencer.vvp must exist before a deck runs, and `make` writes it together with the cell netlist that the power deck includes. Decks name it as `$ROOT/build/sequencer.vvp`, which signoff resolves for its own runs. To run a deck by hand, replace $ROOT with the project's absolute path in copies of the deck and of the include file, and add `.param vddd=1.8`. The path must be all lower-case, because ngspice lower-cases sim_args.

```
sed "s|\$ROOT|$PWD|g" benches/sequencer_cosim.inc > RUNDIR/seq.inc
```

## 5 Blocks

Each block is one SPICE file and one signoff cell, except the parents, which decks include. The table below lists them with their supply-current budgets at tt. The viomonitor architecture, section 3, gives each block's design.

| Cell                     | File                              | Function                                                               | Budget at tt              |
|--------------------------|-----------------------------------|------------------------------------------------------------------------|---------------------------|
| viomonitor_conveyor      | spice/viomonitor_conveyor.sp      | regulated NMOS common gate holding IIN at 0.5 V, sources Ib + 2 Iin through a 1.35 pF output filter that narrows S/H 1's noise band | 60 uA (76 uA measured)    |
| viomonitor_bias          | spice/viomonitor_bias.sp          | NMOS diode on IREF, 100 uA vbp diode of array units, cascode lines, counted fast-start leg, iref precharge | 160 uA |
| viomonitor_sources       | spice/viomonitor_sources.sp       | common-centroid PMOS array on vbp with every pedestal and reference of the conveyor and the slices | no own current |
| viomonitor_sample_hold   | spice/viomonitor_sample_hold.sp   | NMOS memory with lvt cascode, bootstrapped gate and drain switches     | 10 to 30 uA               |
| viomonitor_bootstrap     | spice/viomonitor_bootstrap.sp     | gate drive that holds an NMOS switch about VDDA above its input line   | switching only            |
| viomonitor_stage         | spice/viomonitor_stage.sp         | four output units on the held gate, cascodes of its array sources, Iref steered by D, residue swing limited during compare | 50 to 70 uA |
| viomonitor_comparator    | spice/viomonitor_comparator.sp    | MIM coupling, two auto-zeroed lvt stages with PMOS loads on the bias lines, buffer, regenerative latch | 10 uA (9.5 uA measured) |
| viomonitor_phase_driver  | spice/viomonitor_phase_driver.sp  | phase buffer from VDDA, gate switch opens before drain switch, PMOS l=0.18 for low power-down leakage | 30 uA                     |
| viomonitor_slice         | spice/viomonitor_slice.sp         | S/H, stage and comparator with small units (slices 1 and 4 to 7)       | 70 uA                     |
| viomonitor_slice_matched | spice/viomonitor_slice_matched.sp | the same circuit with large matched units (slices 2 and 3)             | 70 uA                     |
| viomonitor_adc           | spice/viomonitor_adc.sp           | conveyor, bias, phase drivers and seven slices                         | 740 uA with the sequencer |
| viomonitor_sequencer     | rtl/sequencer.sv                  | wake counter, phases, polarity of even slices, code alignment          | 30 uA                     |

The converting budget at tt is 740 uA against the specification's 1 mA. The small and matched slices are distinct cells, so the extracted slice 1 never stands in for slices 2 and 3. No block is self-biased, because every current derives from IREF, and the conveyor is the only feedback amplifier.

The conveyor's own figures are listed below, from `signoff sim` of conveyor_loop and conveyor_dc at commit 4721d0e on the schematic. The offset is taken against a cascoded PMOS unit on the same lines, which is the pedestal that the slices subtract. The smallest margin is found at zero photocurrent at every corner.

| Corner  | Margin, 0.5 pF | Margin, 4 pF | Gain   | Offset  | VDDA current | Power-down, 10 uA lit |
|---------|----------------|--------------|--------|---------|--------------|-----------------------|
| tt      | 87.4 deg       | 68.4 deg     | 1.9981 | -13 nA  | 76.4 uA      | 0.019 nA              |
| ss_cold | 87.8 deg       | 71.1 deg     | 1.9942 | -71 nA  | 76.0 uA      | 0.010 nA              |
| ff_hot  | 86.7 deg       | 64.2 deg     | 1.9972 | +4 nA   | 76.9 uA      | 0.082 nA              |

## 6 Set-up and use

The project needs these tools on the machine: ngspice, Icarus Verilog (iverilog and vvp), Yosys, OpenROAD with OpenSTA (openroad and sta) and the OpenROAD flow scripts in FLOW_HOME, GNU make, Python 3.11 with pip, and signoff. signoff is installed on the machine as /usr/local/bin/signoff and is not part of the project. The Python packages (numpy, scipy, matplotlib and pytest) are pinned in requirements.txt. numpy stays at 2.4.6 because python3 also sees the site-packages of signoff's own Python, which holds numpy 2.4.6, and pip would uninstall that copy to install any other version and so break signoff.

On a fresh machine two commands do all the set-up. `make convert` runs the whole converter at tt and prints its codes against the ideal ones, and `make test` builds everything, passes the tests and runs signoff. Both install the pinned Python packages on first use. The make targets are listed below.

| Command               | Action                                                                                     |
|-----------------------|--------------------------------------------------------------------------------------------|
| `make`                | compiles the sequencer into build/sequencer.vvp for d_cosim and writes its cell netlist build/sequencer_cells.sp |
| `make sequencer-test` | runs the sequencer testbench on the model's vectors and the reset test in Icarus           |
| `make sequencer-cells` | synthesises the sequencer with Yosys and writes its netlist of kit cells to build/sequencer_cells.sp |
| `make convert`        | simulates the static bench at tt and prints level, time, input, ideal code, code and error |
| `make test`           | pytest, sequencer-test and `signoff run` on each configuration in signoff/                 |
| `make crossings`      | runs each block's shortest bench at the crossings of the specification's ranges, outside CI (section 7.1) |
| `make mismatch-corners` | runs the model bench's 40 samples at ss_cold and ff_hot with transients, outside CI; its DNL is not the circuit's (section 2) |
| `make clean`          | removes build/                                                                             |

`make test` runs every step even after a failed one, saves each signoff run's output in build/signoff-NAME.log and prints signoff/pending, if it exists, after the runs. Its last line counts its own steps as `N passed, N failed`. A whole signoff run simulates the whole converter at every corner and takes many minutes. One bench at one corner is run by `signoff sim signoff/viomonitor.toml BENCH --corner tt`.

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending, and `make test` passes it. SIGNOFF FAIL (exit 1) and SIGNOFF ERROR (exit 2) fail `make test`.

CI runs .ci/run in a fresh clone. It installs make, patch, git and ca-certificates from Debian and the Python packages from requirements.txt, stops with a message if ngspice, iverilog, vvp, yosys, openroad, sta, signoff or python3 is missing, if FLOW_HOME does not hold the OpenROAD flow or if PDK_ROOT does not point at the sky130A kit, runs `make test`, and prints the wall time of each bench run, taken from its run folder under build/signoff, and its own wall time.

## 7 Verification

The locked rows name the first benches below, and the project's own rows add the block benches after conveyor_dc. Each is run by signoff at its rows' corners, and the state column tells how far each one is.

| Bench         | Form            | Circuit                                                                                         | State                |
|---------------|-----------------|-------------------------------------------------------------------------------------------------|----------------------|
| static        | deck and Python | whole converter with the sequencer in d_cosim, 16 DC levels at code centres, each judged once   | in the configuration |
| gain          | deck            | slice 1 with its real phases from the idle state, loaded by slice 2's S/H                       | in the configuration |
| wake          | deck and Python | whole converter, PD falls at 1 us, input at code 120.5, every code flagged by VALID judged      | in the configuration |
| powerdown     | deck            | whole converter with PD high, 10 uA lit and IREF on, VDDA current averaged over 2 us            | in the configuration |
| power         | command         | whole converter at full scale with the sequencer in d_cosim for VDDA, then the sequencer's Yosys netlist of sky130_fd_sc_hd cells alone on VDDD, loaded by phase drivers and fed the recorded decisions | in the configuration |
| step          | deck and Python | whole converter, input stepped from full scale to zero and back and from 20 uA to mid-scale, the first code after each step judged against the IREF pin current | project row |
| input_path    | command         | bias, array, conveyor, S/H 1 and slice 1's stage on two 16-sample coherent records, harmonics of the held current beside the model's | project row |
| conveyor_loop | deck            | conveyor with the photodiode model, loop broken at the regulating amplifier                     | in the configuration |
| conveyor_dc   | deck            | conveyor gain, pedestal against a PMOS unit, supply current and power-down current, 10 uA lit   | signoff sim, no row  |
| sh_tracking   | deck            | small and matched S/H with their stages, six ticks of tracking against a long track, both ways  | project row          |
| comparator    | deck            | stage, comparator and next S/H on one residue node, plus and minus 20 nA after full-scale residues | project rows      |
| stage_swing   | deck            | S/H, stage and comparator at x = 0 and 20 uA, compare swing and vbp at the sampling instant     | project rows         |
| slice_op      | deck            | operating point of every S/H and stage device at 10 to 30 uA, transfer and clamp states         | project rows         |
| bias_settling | deck            | bias lines loaded by the whole converter, copies read at the end of the settling count           | project row          |
| model         | command         | operating points of bias, array, conveyor and slices every run, transients and .noise a corner | in the configuration |
| agreement     | command         | whole converter on a 32-point ramp, then the model at the same corner                           | not yet written      |
| sequencer     | command         | sequencer testbench on the model's decisions and codes, and reset test, in Icarus               | in the configuration |
| flow          | command         | the stock OpenROAD flow on sky130hd, timed by OpenSTA at four Liberty corners with a 5% derate  | in the configuration |
| bias_loop     | deck            | bias with the source array as its load, small-signal peaking of the pin-to-copy response and of the vcr and vbp lines | project row |

The photodiode bench model is a current source in parallel with cpd (2 pF by default) and 1 GOhm. IREF comes from a 10 uA source with 10 MOhm and 1 pF. CLK and PD reach the sequencer through 50 Ohm with 0.2 ns edges.

The sequencer bench writes, from the model with exact slices, the decisions D1 to D7 and the code of 384 inputs: every code centre in order, then 256 samples of the sine near Nyquist at -1 dBFS. The testbench runs four sequencers side by side, with SETTLE_TICKS of 48, 20, 100 and 80 and BOOST_TICKS of 16, 5, 0 and 32. Each feeds its sequencer the model's D_k at the edge where slice k latches it, with the latch output unknown while it regenerates and for any sample taken before release, and checks CODE and VALID against the model's codes. The testbench keeps its own time from the fall of PD and compares every output in the middle of every tick. It runs 300 conversions, a power-down in the middle of a tick and a PD glitch shorter than a tick. It passes with at least 100 checks and no failure. The reset test holds PD high from time 0 for 20 cycles and then runs 200 cycles, and passes only if no output is ever unknown.

The flow bench takes rtl/sequencer.sv through the stock OpenROAD flow on sky130hd with the settings in flow/sequencer.mk, repairing at the slow and fast libraries together (ss at 1.60 V and ff at 1.95 V, both -40 C) with 0.1 ns of hold margin. OpenSTA then times the routed netlist with its extracted parasitics at ss 1.60 V and ff 1.95 V, each at -40 C and 100 C, and the worse temperature gives each corner's figure. The constraints in flow/sequencer.sdc set the 16 MHz clock with 0.25 ns of uncertainty, a fifth of the period outside the block on the decisions and the outputs, PD as asynchronous, and the 5% derate early and late. The route violations are the detailed router's last count and the antenna check's net and pin violations, and a report without one of them fails the bench.

pytest covers the code reader, the static, wake and step measurements, the DNL, INL and SNDR measurements, the input path's harmonics, the pipeline model and its parameter file, the sequencer bench's model vectors and figures, the readers of the flow's timing and route reports, the readers of the characterisation decks and the cell-netlist converter with synthetic inputs of known answers. A swapped bit order, a truncated record, a garbled value and a wrong wake-up code must fail. DNL and INL are taken against the endpoint fit, and SNDR from a coherent record without a window, with DC and the signal bin left out of the noise.

### 7.1 Crossings

`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges that CI does not judge, and the benches that hold the sequencer with VDDA and VDDD at opposite ends. The crossings are defined in signoff/crossings/viomonitor_crossings.toml. The table below gives the worst figure of each row over the crossings, from one `make crossings` at commit fdea360 (schematic), which has the netlists of the CI run at commit 9c9fd81. It took 19 minutes on 8 cores.

| Crossing             | Process | VDDA   | VDDD   | Temperature | Passives |
|----------------------|---------|--------|--------|-------------|----------|
| ss_cold_high_supply  | ss      | 1.98 V | 1.98 V | -40 C       | high     |
| ff_hot_low_supply    | ff      | 1.62 V | 1.62 V | 85 C        | low      |
| tt_passives_high     | tt      | 1.80 V | 1.80 V | 27 C        | high     |
| tt_passives_low      | tt      | 1.80 V | 1.80 V | 27 C        | low      |
| sf, fs               | sf, fs  | 1.80 V | 1.80 V | 27 C        | typical  |
| ss_hot               | ss      | 1.62 V | 1.62 V | 85 C        | typical  |
| ff_cold              | ff      | 1.98 V | 1.98 V | -40 C       | typical  |
| vdda_low_vddd_high   | tt      | 1.62 V | 1.98 V | 27 C        | typical  |
| vdda_high_vddd_low   | tt      | 1.98 V | 1.62 V | 27 C        | typical  |

The results are listed below. Every row not listed here was met at every crossing.

| Row                  | Limit      | Worst figure and crossing          | Other misses                                      |
|----------------------|------------|------------------------------------|---------------------------------------------------|
| stage_swing          | <= 135 mV  | 204.7 mV at ff_cold                | 199.6 mV at ss_cold_high_supply, 158.3 at sf      |
| slice_saturation     | 0          | 9 devices at ff_hot_low_supply     | 9 at ss_hot, 7 at fs                              |
| sh_tracking          | <= 0.1 %   | 0.1228% at ss_hot                  | none                                              |
| sh_stress            | <= 1.98 V  | 2.90 V at ss_cold_high_supply, on the sh_tracking bench (section 2) | every crossing, 2.45 to 2.81 V |
| doubling_gain        | 1.994 to 2.006 | met, 1.9971 at ss_hot          |                                                   |
| conveyor_stability   | >= 45 deg  | met, 60.5 deg at ff_hot_low_supply |                                                   |
| bias_loop_peaking    | <= 0.3 dB  | met, 0 dB at every crossing        |                                                   |
| bias_copies          | <= 0.3 %   | met, 0.063% at sf                  |                                                   |
| bias_settling        | <= 0.05 %  | met, 0.027% at ff_hot_low_supply   |                                                   |
| stage_kick           | <= 56 uV   | met, 6.7 uV at ss_hot              |                                                   |
| comparator_resolution | 0 wrong   | met, 0 at every crossing, both supplies |                                              |
| powerdown_current    | <= 3 uA    | met, 0.28 uA at ff_cold            |                                                   |
| wake_time            | <= 10 us   | met, 8.41 us at both supply crossings |                                                |

The residue swing grows at high supply and low temperature, where the catches of the swing limiter sit further from the dump. The vcp level that meets the CI corners leaves the array units and the stage cascodes short at the hot and fast-PMOS crossings (design notes, sections 2.21 and 2.22). Each miss stands in signoff/pending until it is mended.

## 8 Files

The project is laid out as follows.

| Path             | Contents                                                                    |
|------------------|-----------------------------------------------------------------------------|
| spice/           | one block per file, and the parent netlists                                 |
| benches/         | ngspice decks and the sequencer's d_cosim subcircuit                        |
| rtl/             | the sequencer                                                               |
| verification/    | the sequencer testbench and reset test                                      |
| viomonitor/      | Python package for the measurements and the cell-netlist converter          |
| flow/            | Yosys script of the sequencer's cell netlist, OpenROAD flow settings, SDC and OpenSTA script |
| tests/           | pytest, with own inputs in tests/cases/ and outside ones in tests/fixtures/ |
| signoff/         | the signoff configuration, the locked limits and any pending list           |
| doc/             | design review table and design notes                                        |
| Makefile         | build, test and sign-off targets                                            |
| requirements.txt | pinned Python packages                                                      |
| .ci/run          | CI entry point                                                              |
