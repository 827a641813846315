# Pudrin design notes

Each entry is a design failure met while building the element: what failed, its cause, and
its fix. Every figure comes from a schematic simulation at the corner named. Figures of the
element's benches come from the sign-off runs of 2026-12-20 and 2026-12-21, and from design runs
of the bench drivers outside sign-off on those days, each named where it is quoted; the others
come from the block decks run while designing, which are not part of the project.

## 1 Reflective load

**Trim window too narrow at slow_cold.** With the 32 states held in a 1 dB window of |S21|, the
trim reached 3.06 degrees rms at slow_cold against the specification's 3 degrees. Cause: the
steep C(V) leaves few pairs in a narrow gain band where the phase steps are coarse. Fix: a
window of 1.5 dB, whose spread of at most 0.75 dB still keeps 0.25 dB to the specification's
1 dB. Recomposed from the grids of that run, the trim then reaches 2.28 degrees at slow_cold and
0.87 degrees at tt.

**Load sized for the best single phase gave no common gain.** The first sizing search kept the
highest |Gamma_T| that still covered every phase, and chose L1 420 pH with C1 107 to 393 fF
and C2 50 to 186 fF. On that load no band of 1 dB of |Gamma_T| covers 360 degrees, so the
trim could not put 32 states on one gain. Cause: the region that the code plane maps to is a
crescent, and its large-|Gamma_T| part leaves out the phases near an open. Fix: the search
now scores each candidate by the floor at which the trim's own pick finds all 32 states, and
the load became C1 160 fingers, C2 70 fingers and L1 260 pH (w^2 L1 C2,max 2.3).

**C(V) too steep for a full-rail DAC.** The inversion-mode varactor changes its capacitance
only for tap voltages from 0 to about 0.3 V at tt (0.15 to 0.5 V at fast_hot), so a DAC over
0 to vdd put the whole swing into about 20 codes and left phase steps of 9 to 16 degrees near
the L1-C2 resonance. Fix: the DAC output spans 0 to 0.46 vdd.

**The quasi-static varactor flattered the load tenfold.** The first cut simulated its varactors
in the kit's default MOS mode, which has no channel or substrate loss at 28 GHz, and showed Q 48
to 230 for C1 (160 fingers of 1u x 0.3u, tt). In the kit's RF mode (rfmode=1, the mode that the
kit's LVS writes for its rfnmos cell) the same area as 40 units of 4 fingers shows Q 2.2 to 7.3,
and the trim of that load reached 80 degrees rms at tt: the load no longer covered 360 degrees.
Fix: every varactor is an array of rfnmos units simulated with rfmode=1. The unit is 2 fingers
of 1u x 0.3u, whose C runs from 10.7 to 3.3 fF with Q 2.2 to 11.2 over the DAC's taps at tt
(9.5 to 3.3 fF and Q 2.1 to 10.3 at slow_cold, 11.4 to 3.3 fF and Q 2.2 to 12.0 at fast_hot,
`varactor` bench of commit be15dc9). L 0.2u keeps Q above 3.0 but leaves a tuning ratio of 2.2
at slow_cold, and wider or more fingers a unit lower Q, because the RF mode's gate offset and
bulk resistance count once an instance. C1 and C2 are 18 units each, L1 500 pH and Cs 0.82 pF.
Each array is one instance with m, which gives it one mismatch draw; the kit scales that draw by 1/sqrt(m w l), so it is the average of the array's units.

**Junction areas move the unit's Cmin and Q.** For the same unit, as = ad = 0.58p gave Cmin
3.50 fF and Q 7.7 at tt, and the areas of the unit's real strips (two outer sources, one shared
drain, as 0.58p, ad 0.29p) give 3.28 fF and 11.2, through the RF mode's junction network
(design decks of 2026-12-21). The areas are estimated from the PCell's strips and must be taken
from the drawn unit.

**Sized behind an ideal hybrid, the load was fragile to wiring.** A search on the unit's C(V)
and Q(V) behind an ideal hybrid chose 18 C1 units, 20 C2 units, L1 500 pH and Cs 0.91 pF
(commit be15dc9) and predicted a floor within 1 dB at twice the wire estimate, but the element
at tt lost 4.1 dB of trimmed floor with the wire loads doubled (6.34 to 2.22 dB, design runs
with today's driver). Cause: the hybrid's leak, near -23 dB isolation, moves the part of the
Gamma_T plane that the trim must use, so the floor behind an ideal hybrid is not the trim's.
Fix: the sizing check composes S21 through the element's own four-port (`pudrin.sizing --check
... --fourport`). With C2 of 18 units and Cs 0.82 pF the element's trimmed floor moves by -0.97
and -0.72 dB at tt, and by -0.04 and -1.43 dB at slow_cold, at half and at twice the estimate
(design runs of commit 78047c3).

**The floor at slow_cold still falls 1.43 dB at twice the wire estimate (open).** Three sizings
were run on the element at slow_cold: 18, 20 units with Cs 0.91 pF (commit be15dc9, -4.1 dB at
tt alone), 18, 18 units with Cs 0.82 pF (commit 78047c3, -0.04 and -1.43 dB at half and twice),
and 22, 20 units with Cs 0.91 pF, which the composed sizing check ranked best (floor 3.01 dB
against 1.63 dB as estimated, but -2.52 and -1.46 dB at half and twice, design runs of
2026-12-21 on the circuits of commit 1e65aad with the first-cut driver). Cause: the trimmed floor
is a ragged function of the sizing, because the pick needs every state within 1.5 degrees and
the code steps at slow_cold are coarse near the L1-C2 resonance, so a small change of wiring
moves the floor by a dB either way. The 18, 18 load stays. At twice the estimate S21 at
slow_cold still keeps about 3 dB over the specification's 3 dB.

**Shunt Q at the C2 node is about 23, not above 100.** The 2 kohm bias resistor at q loads
the C2 branch at C2,min. A larger resistor raises the settling time of q, whose charge path
runs through Cs. Left at 2 kohm in this cut.

**Composition missed the whole element by 0.7 degrees.** With each load's reflection simulated
alone, on ideal tap and vmid sources, the composed S21 differed from the whole element by up to
0.71 degrees near the L1-C2 resonance (tt), against the 0.5 degree limit of the element bench.
Cause: in place the two loads share the vmid net, whose RF return is two local capacitors of
9.1 pF (about 0.3 ohm), and the tap nets, so each load sees the other. Fix: the grid simulates
both loads as a pair on shared nets fed through the source resistance of the DAC and vmid
blocks, and the trim composes with the pair's two-port. The largest difference fell to 0.22
degrees and 0.025 dB. A 0.49 pF return at each tap, added first, left the difference unchanged
and stays, since it costs nothing in settling.

**Control loops piled up plots.** A 64 x 64 grid of the load in one ngspice process took
700 s because every analysis kept its plot. Fix: `destroy all` after each point.

**The grid took 12 of the element bench's 15 minutes.** With one copy of the load pair for each
C2 code, 128 AC runs of 256 loads took about 4 minutes alone and up to 12 minutes with the other
sign-off runs beside it, and the element run at fast_hot passed its 15 minutes (clean-clone run
of commit 962b751). Cause: without a `.save` list every run kept all node voltages, and writing
256 probes out of them cost about 1.2 s a run, twice the analysis (design decks of 2026-12-20,
tt). Fix: a single pair of loads
stepped through all 16384 code pairs, each an S-parameter run of both ports at once; the grid
takes about a minute and the element bench about 3.5 minutes at tt (design runs of 2026-12-20).

**Mismatch samples composed another part.** At the four mismatch samples the composition missed
the whole element by up to 2.4 dB and 16 degrees, and the bench stopped (clean-clone run of
commit 093aa20). Cause: the kit draws mismatch per instance, in netlist order. The four-port
took both loads out of the RTPS, so every instance after them, the driver and its bias among
them, drew other values: its gain came out 1.3 dB below the element's at sample 2. The grid's
loads were other instances as well. Fix: the four-port keeps both loads in place on their taps,
off the hybrid, and the grid simulates the element's own pair: the RTPS is the first instance of
pudrin, and alone in the grid deck, so its loads draw what they draw in the element. The
composition then holds 0.008 dB and 0.10 degrees at sample 2, and the trim reaches 0.62 and 0.65
degrees rms at samples 2 and 3 (design runs of 2026-12-20). A test holds the order of the
instances.

**Tap reads disturbed by the code steps.** Read through the selection in one transient, a code
step of 30 or more codes moved the whole string by 1 to 3 mV for some 500 ns (tt), and at
fast_hot a held code pulls the string by up to 0.8 mV. Taps taken from the operating-point string
with the late reads' differences missed the element by 1.05 degrees at tt and 1.74 degrees at
fast_hot (design runs of 2026-12-20). Fix: the taps come from the operating-point string, which
carries the mismatch of every segment, plus the difference read after rising steps of eight
codes held 100 ns each; codes that check the selection bit by bit are read last, against
their string node at the same instant. The composition then holds 0.025 dB and 0.21 degrees at
tt, 0.025 dB and 0.21 degrees at slow_cold and 0.016 dB and 0.30 degrees at fast_hot (design
runs of 2026-12-20).

## 2 Driver and bias

**Wide single MOS fingers give wrong currents.** A pMOS of w=100u in one finger carried
9.8 uA instead of about 250 uA. Fix: fingers of 5 um or less, junction areas per finger.

**The VBE/R loop of the stage-2 current oscillated.** Three slow nodes of similar speed, one
of them the gate of the output device. Fix: the output copy is taken off the loop, emitter
and source resistors cut the loop gain, and a 216 fF cap sets the dominant pole.

**The VBE/R loop woke in 125 to 200 ns.** One node charged from 3 uA into 0.34 pF and
collapsed after an overshoot. Fix: that node is held at vdd while disabled, with a lower loop
gain and a smaller cap. It now wakes in 35 to 45 ns.

**A plain PTAT share made Ic2 swing from 3.8 to 5.6 mA.** The core current varies from 0.64
to 1.44 times its typical value over the corners. Fix: i2 comes from the loop alone, with the
PTAT share entering through its emitter resistor.

**A match tuned at tt alone was unstable at fast_hot** (mu of -1.01 at 20 GHz). Fix: a 60 ohm
series base resistor at Q1, and the match retuned with mu checked at both corners.

**mu stayed at 1.000001 at low frequency.** Both ports are blocked by capacitors and nearly
lossless there. Fix: a 1.6 kohm shunt at the output (0.1 dB at 28 GHz).

**Peak Vce reached 2.07 V at fast_hot with a 110 ohm load line.** The low-impedance base feed
lets Ic2 rise to 10 mA under drive, so the swing is limited by saturation. Fix: a load line
of about 45 ohm.

**The RF-mode loads needed 6 dB more driver gain.** With the loads on RF-mode varactors the
element's S21 fell to 1.67 dB at slow_cold with the first-cut driver (element bench of commit
78047c3). Fix: Q1 drops from Nx=8 to Nx=4 at 3 mA (twice the emitter density, for a higher ft),
its reference becomes 1:4, and the input match, stage-1 load and interstage are retuned, with
series base resistors of 52 and 38 ohm that keep mu at 1.057 or more. The driver alone from
50 ohm into 50 ohm gains 26.5, 23.9 and 29.5 dB at tt, slow_cold and fast_hot, 5.6 to 5.7 dB
more than before (design decks of commit 522e73f), and the element's S21 is at least 7.45 dB at
slow_cold (element bench of commit d8da2fc).

**Stage 1 compressed first after the gain raise.** The driver's output compression point at
slow_cold fell from -2.75 to -4.76 dBm, and the element's from -1.55 to -3.68 dBm in the states
(0, 0) and (127, 127). Cause: the smaller Q1 and the retuned input match put a larger swing on
its base. Fix: Ic1 of 3 mA at tt, the stage-2 inductor from 180 to 220 pH, and both matches
retuned against P1dB at slow_cold and peak Vce at fast_hot together (commit 522e73f).

**Peak Vce at P1dB met by 1 mV at fast_hot.** The collector peaked at 1.825 V at fast_hot in
the first cut. With the retuned load line it reads 1.799 V with the bench's dwell and 1.748 V
with four times that dwell (design runs of commit 522e73f), against the 1.8 V that the load line
is chosen for. With the RF-mode loads the judged states peak at 1.74 V at fast_hot
(design run of commit cdd0a0e), apart from the states whose loads expand, below. The least base current at P1dB turns slightly negative at slow_cold (-1.15 uA in
the state (63, 30)), which no row holds.

**The bias loop had 31 degrees of phase margin at fast_hot.** The first `bias_loop` runs gave
38.4, 50.6 and 31.0 degrees at tt, slow_cold and fast_hot, with unity gain at 85, 60 and 96 MHz
(design runs of commit 9b8c83d). Cause: a second pole near the unity-gain frequency. Fix: an
8.5 kohm rppd in series with the compensation cap, now 294 fF, places a zero near unity gain,
and the margin becomes 74.1, 87.8 and 67.0 degrees with 44.0, 37.7 and 45.7 dB of loop gain at
low frequency (commit 0fccd23). With the cap halved, the margin falls to 49.3 degrees at tt and
41.1 degrees at fast_hot (a scratch copy of commit 0fccd23), so the bench sees the cap of the
supplied netlist.

**Base feeds were over 300 ohm.** An rppd of w=1u, l=1u is 327 ohm, and the series base
resistor adds to it. Fix: shorter feeds, 274 and 280 ohm to the bases at wcs.

## 3 DAC, vmid and logic

**Binary tree dead near mid-rail.** With a string from 0 to vdd, a wake-up to code 64 took
271 ns at tt and never settled at slow_cold. Cause: at 1.14 V and -40 C, with body effect,
both the nMOS and the pMOS of a transmission gate sit at threshold near 0.57 V, and the tree
puts seven in series. Fix: the narrower span keeps every tap near vss, where nMOS switches
have their full gate drive.

**adc_bridge double clocking.** With in_low below in_high the bridge passes through an
unknown state, so a 0 to 1 edge clocked the logic twice. Fix: both thresholds at vdd/2.

**String current 14 % low.** rppd contact resistance is 70/w ohm per resistor, both ends
together. Fix: segments of w=4u, l=0.5u.

**Slow operating points.** An operating point of the element with both DACs takes 3 to 12 s
with gmin or source stepping, so 128 of them took over 20 minutes. Fix: the benches read the
tap voltages from one transient and run operating points only where an AC analysis needs one.

## 4 Benches

**Gated tone read too early.** With windows of 0.3 ns the function bench read the element 4 to 6
dB and 5 to 20 degrees away from its small-signal S21 in every stepped state (tt). Cause: the loads
ring down with a time constant of about 0.1 ns, longer near C2's resonance, so the read started
before the tone had settled. Fix: windows of 0.7 ns, read over the last 0.25 ns.

**P1dB read a false compression point.** The compression sweep read its small-signal gain from a
first level of 0.4 ns, which came out 0.8 dB high at tt. At fast_hot, in the state (96, 32),
the reading at -30 dBm stood 1.5 dB above the next level and the bench reported -9.2 dBm.
Cause: the loads had not rung down. Fix: the first level settles for 1.2 ns and every later
step settles for 0.2 ns before its read.

**A near sweep stopped short of compression.** With the p1db states run in two halves at once,
the second state of a half swept from 3 dB below to 3 dB above the first state's compression
point, and at fast_hot the state (96, 32) was not yet compressed by 1 dB at the top (clean-clone
run of commit 95f5290). Fix: every state now sweeps the same levels, and a state that they leave
short of 1 dB, or compressed by 1 dB at their first level, is swept again above or below.

**Tone benches ran past 15 minutes in CI.** In the clean-clone run of commit 50c7616 the p1db run
at fast_hot was stopped after 15 minutes, and the function runs took 14.0 to 14.8 minutes, with
eight runs and their second ngspice processes sharing 8 cores. Cause: both DACs take about 96 %
of the device evaluation of a whole-element transient (37 s against 1.6 s for 1 ns of tone with
ideal taps, tt, design decks of 2026-12-20), so every time point costs about 10 ms, and p1db swept two states one after the
other in each of its two processes, the first over 11 levels. Worse, the runner read the output
of its processes through pipes, one process after the other, so a process whose output passed
the 64 kB of a pipe stopped until its turn came. At fast_hot the p1db states print 98 to 131 kB
of model warnings. Fix: every ngspice process writes straight to its log file, p1db runs its
four states at once over one sweep of 5 levels 2 dB apart (-19 to -11 dBm, 3.4 ns of tone), and
the function bench reads its wake-up at 50, 80 and 490 ns. The window at 30 ns that it drops could not change
the verdict of either wake-up row (at most 200 ns, and the stretch row at most 50 ns).

**The swing was read past P1dB.** The p1db bench read peak Vce and the least base current over
the first level compressed by 1 dB or more, so the figure moved with the step of the sweep: at
fast_hot it gave 1.87 V with steps of 1.5 dB (clean-clone run of commit 093aa20), and with steps
of 2 dB 1.94 V in the state (32, 96) and -0.57 uA of base current in the state (96, 32), both at
-15 dBm in, 1.6 to 1.75 dB past P1dB (design run of 2026-12-20). Cause: the review's 1.8 V holds
the collector at P1dB, and no level falls on P1dB. Fix: both are read at every level and
interpolated to the input power of 1 dB compression: 1.825 V and 2.3 uA at fast_hot
(clean-clone run of commit 9bed4ad). Driven about 1.7 dB past P1dB, the collector still reaches
1.94 V and a base current turns negative.

**Wake-up was read as a bound.** The function bench read wake-up in windows at 50, 80 and 490 ns
after enable, so a part that settled in 100 ns read 490 ns and failed the 200 ns row. Fix: a
tone window every 10 ns from 10 to 200 ns after enable and one at 490 ns, and the wake-up is the
first window from which every later one stays within 1 dB and 3 degrees of the last. The fine
read gives 110 ns at tt where the bound gave 50 ns: the phase settles slowly, -35 degrees from
final at 50 ns, -4.2 at 100 ns and -2.9 at 110 ns (design run of commit a9e595c on the first-cut
circuits).

**Three waking runs were too slow.** Every tone window costs about 21 s of simulation at tt
(630 points in the window and 400 in the ring-down after it), so the 21 windows of a wake-up set
the cost of any run that wakes the element, and three such runs at once took 11.9 minutes of wall
time at tt. Fix: two runs wake the element (to states 0 and 16) and read 0.35 ns windows, three
periods each, at reltol 3e-4. A third run, enabled from the start, steps through all 8 states in
0.7 ns windows at reltol 1e-4. The bench then takes 5.5 minutes at tt. The looser tolerance is a
simplification of the wake-up figure alone: it is a ratio to the run's own last window, and the
wake-up traces at tt matched a run at reltol 1e-4 within 0.1 dB and 0.2 degrees.

**A looser tolerance moved the stepped reads.** With every window at reltol 3e-4 the stepped
reads moved by up to 3.2 degrees and only 4 of the 8 states were within tolerance at tt. At reltol
1e-4 they still sit up to 1.95 degrees from the small-signal S21 at tt, so part of the 3 degree
budget of `states_ok` is the simulator's integration error.

**A second sweep started too low.** With four times the dwell at fast_hot, two states read 1 dB
of compression already at the first level of the lower second sweep (-23 dBm in) and the bench
stopped. Cause: the lower sweep ended where the first one began, so a state compressing right at
that edge read on either side of it from one run to the next. Fix: each second sweep overlaps the
first by two levels (commit a432c3a).

**The sizing search read a ragged floor.** Scored by the trim's own pick at its 1.5 degree
tolerance, most sizings read no floor at all and neighbouring sizings differed by several dB, so
the search could not rank them. Fix: the table sizing in `pudrin.sizing` scores with the element's
1.5 dB window and a 3 degree tolerance, and the best few are checked through the four-port. The
search stays coarse, and its picks are confirmed on the element.

**The compression read rippled with the window's place on the tone.** With the loads in RF
mode, a run held at -15 dBm in for 10 ns at fast_hot read a gain that swung by 0.25 dB with a
period of five levels, and a small tone by 0.03 dB (state (96, 32), design runs of commit
cdd0a0e). Cause: the read window of 0.2 ns held 5.6 periods, and a compressed tone carries
strong harmonics, which leak into a fit of the fundamental alone by an amount that depends on
the window's phase on the tone. The longer dwell moved every window and so moved the figure,
which was read as a want of settling. Fix: the read spans six whole periods and the fit takes
the harmonics up to the third. The same run then reads a smooth gain that creeps up by 0.11 dB
over 9 ns at fast_hot and 0.03 dB at slow_cold, as the HBTs warm under drive (the model's thermal
time constant is about 5 ns).

**Compression checked with four times the dwell.** The bench's figure with its own dwell and
with four times that dwell is 0.94 and 1.09 dBm at fast_hot, and -2.78 and -2.83 dBm at
slow_cold (`pudrin.p1db --local --dwell-scale`, design runs of commit cdd0a0e), within the
0.2 dB asked of the bench. Single states differ by up to 0.6 dB at fast_hot, where the states of
high compression point warm the most, but none of them sets the figure.

**The loads set the compression of some states.** At slow_cold the element compresses at -1.4
to -2.8 dBm out in five of the six judged states, and the nominal state of greatest gain (41, 4)
sets the figure at -2.78 dBm, only 0.22 dB inside the specification and short of the -2 dBm
aimed at. In the state (96, 32) the loads' gain expands as the driver compresses, and 1 dB of
compression comes only at +5.5 dBm out, where the collector of Q2 peaks at 1.91 V, over the
1.8 V that the load line is chosen for (design run of commit cdd0a0e). At tt the state (41, 4)
does the same, to +6.3 dBm out and 2.05 V. Cause: the varactors
sit on the steep part of their C(V) at these codes, so a tone of -18 dBm at the input moves
their capacitance. Both stay open.

**Gear damped the tone.** At the steps that gear integration takes by default the 28 GHz tone
needs about 80 points a period, and with reltol 1e-3 it took 32 points and lost 1 dB. Fix: the
tone benches use trapezoidal integration, which holds the amplitude within 0.05 dB at about 55
points a period.

**Small tone, tiny steps.** A -30 dBm tone is held to the absolute voltage tolerance, which cut
the time step further. The function bench uses -25 dBm, 10 dB below the input compression point.

**The logic doubles the cost of a time point.** d_cosim and its bridges add time points during
the scan load and raise the cost of each from 21 to 30 ms. The function bench loads only the
eight stepped entries and keeps scan_out digital.

**A PWL time written with six digits repeated points.** Gate times near 2.265 us written with
six significant digits fell on one another, and the run stalled. Fix: twelve digits.

## 5 Drawn core

Figures in this section name their runs. "Extracted" means both drawn leaves as signed off: pi_core
on its merged extraction (`make extract`) and drv_core as Magic extracts it, with the DACs, vmid and
the bias on their schematics.

**The schematic's junction perimeters left out the gate edges.** The varactor unit carried
as=0.58p, ad=0.29p, ps=3.16u and pd=0.58u, the areas of its strips and their perimeters without
the gate edges, as the PCell's own calculation gives them. The kit's model counts the gate edges
in the perimeters (its own defaults for two fingers of 1u give ps=5.36u and pd=2.76u), and the
kit's KLayout LVS writes AS=AD=0.535p and PS=PD=4.07u for the drawn unit. Cause: two conventions
in one kit, and the wrong one taken. The schematic flattered the unit's Q at Cmin: 11.2 against
8.6 at tt (`benches/varactor.sp` by `signoff sim`, 2026-12-21). Fix: the schematic takes the
values of the kit's LVS. The element's S21 floor at slow_cold fell from 7.45 dB to 7.03 dB on the
schematic (design run of the element with `signoff sim --schematic`, 2026-12-21).

**Estimated wire loads were counted twice.** The first run of the RTPS alone on the extracted
pi_core reached a trimmed floor of -19.4 dB at tt, against -15.8 dB once fixed. Cause: pi_load
still carried the estimated loads of the floorplan on p, q, l, the taps and vmid, which the
extraction now holds. Fix: pi_load carries only L1.

**The output port of the RTPS bench pulled the C1 nodes to ground.** The first RTPS bench
differed from its own composition by 12.7 dB and 167 degrees, at every code pair but those with
C1 at code 0 (schematic, tt). Cause: the lumped hybrid passes DC from its ports to the loads, so
the 50 ohm port on the output held the p nodes near 0 V against their 2 kohm feeds. In the element
the driver's input capacitor blocks it. Fix: the output port sits behind a 100 pF block, as a bias
tee's would, in both the four-port and the whole-RTPS decks. Composition and simulation then
agree within 1e-5 dB.

**Magic's junctions are larger than the drawn diffusion.** For each unit Magic writes a drain side of
0.535p and 4.07u, as the kit's LVS does, and a source side of 0.771p and 7.24u, where the kit's
LVS writes 0.535p and 4.07u. The drawn diffusion of a unit is 1.07p with 8.14u of perimeter,
which Magic overstates by 22 % and 39 %. The netlist signed off keeps Magic's figures, so it is
pessimistic: one extracted unit with its share of the strips' coupling to the gates reads Q 7.5
at Cmin at tt, against 8.6 for the schematic's unit (`tests/test_pi_core_extracted.py`). Together
with q at 27.6 fF (the floorplan estimated 6 fF plus the model's fringe, now extracted as the
strips' coupling to the gates) and l at 8.7 fF against 5 fF, the drawn core lowers the element's
S21 floor at slow_cold from 7.03 dB (schematic with the corrected junctions and the estimated
wire loads, design run above) to 4.07 dB (extracted, design run of commit 3f71254 by
`signoff sim`, and the clean-clone runs of c0a38f8 and eb5fa49). At tt the extracted floor is
10.30 dB. The schematic was not run at tt with the corrected junctions; before the correction it
read 12.26 dB (clean-clone run of 9a08712). No row is missed, and the margin of S21 at slow_cold
is 1.07 dB.

Merging the fingers moves less than the review's case of four-finger units suggested. Two fingers
of one unit, as Magic writes them, read C 3.06 fF and Q 5.3 at Cmin at tt, against 2.71 fF and
5.5 for the same unit merged (device lines alone, without the wiring, one-unit decks of
2026-12-21). The merge is kept because the kit's LVS writes one instance a unit, and the finger
lines carry up to 13 % more gate capacitance.

**The via stacks of the feeds broke the minimum metal area.** The first pi_core failed DRC with
four errors each of M2.d, M3.d and M4.d at the feed terminals. Cause: a Metal1 to TopMetal1 stack of
two cuts draws 0.70 x 0.20 um pads, 0.14 um2 against 0.144 um2. Fix: stacks three cuts wide.

**The driver's compression point reads low at the default dwell.** The driver bench read OP1dB
0.07 dBm at tt with the element's dwell of 0.4 ns a level, and 0.33, 0.70 and 1.17 dBm with four,
eight and 32 times that dwell (schematic, `pudrin.driver_p1db --local --dwell-scale`). Cause: the
HBT model's self-heating settles in about 5 ns, so a short level reads a cooler, more compressed
transistor. Not changed: the short dwell errs on the safe side by up to about 1 dB, and the bench
says so.

The four-times-dwell check of the element's compression point was run again on the extracted
core (`pudrin.p1db --local --dwell-scale 4`, commit 7c4cdf1, with the nominal table of the
extracted core). The figure agrees within 0.03 dB at slow_cold (-2.84 against -2.81 dBm) and
0.18 dB at fast_hot (-0.12 against 0.06 dBm). Single states move more at fast_hot, by up to
0.76 dB in the state (48, 36), where self-heating lifts their compression point, and peak Vce
reads 1.835 V against 1.80 V.

## 6 Model, logic and flow

Figures in this section come from design runs of `pudrin.model --local` at tt on commits
1f7a8fa to 4fae851 of 2026-12-21, each on the extracted core, unless another run is named.
"Agreement" is the largest difference over the 32 states of the nominal table between the
model and the whole element on transistors.

**The varactor table was taken at the wrong vmid.** With the core characterised at vmid = 0.600 V,
the model's loads missed the element's by 0.35 dB and 2.5 degrees. Cause: vmid sits at 0.602 V
in the element, and at the steep part of C(V) the varactor moves by about 1 fF a millivolt. Fix:
the bench reads vmid and the DAC step from its own operating point of dac7 and vmid, and
characterises the core there.

**Polynomial tables missed the varactor's knee.** A Chebyshev fit of C and R of degree 6 to 14
over the tap range left the element 0.14 to 1.28 dB and 2 to 10 degrees off. Fix: a Catmull-Rom
spline through 17 points, evenly spaced over the 128 codes, written as one analog function of the
Verilog-A source. Through 33 points it gains under 0.06 dB and 0.5 degrees.

**Both loads couple through the shared vmid net.** Taken as separate one-ports at p and q, the
loads left 0.17 dB and 1.5 degrees of disagreement in place of 0.02 dB and 0.12 degrees. Cause:
each array's gate sits on vmid, whose two RF returns of 4.9 pF still leave about 1.2 ohm in
common to the four arrays. Fix: the model holds the varactor as a gate branch to a shared vmid node
and a junction branch to ground, and the C2 side as the same device with 0.59 fF and 2.74 fF more
wiring, which the extraction shows constant over the taps.

**The driver's states saw no input.** The first compiled model gave a flat 15.9 dB through the
driver. Cause: the analog block assigned the input wave after the pole states that use it, so
the states were driven by its initial zero. Fix: each port's wave is solved before the states
that it drives.

**The model diverged in a transient.** A stepped tone stopped on "timestep too small" after
0.1 ns. Causes: where the channel is off, the RF-mode network splits into a gate branch with a
negative real part, held first as a negative series R, which alone is unstable; and a driver
fit over 18 to 38 GHz left |S22| at 2.0 towards infinite frequency. Fix: the gate branch is a
series R (at or above zero) and C with a parallel G, fitted over 24 to 32 GHz with the 28 GHz point
ten times; the driver is fitted from 0.5 to 150 GHz and the bench refuses a fit whose S11 or
S22 exceeds 1 up to 10 THz. The nodes that only capacitors reach get 1 Gohm to ground. The
model's compression point in the state (44, 16) is then 0.85 dBm, against 0.77 dBm for the
driver alone at the same dwell.

**The model drifted away from 28 GHz.** With every branch taken at 28 GHz only, the agreement was
0.05 dB and 0.6 degrees at 28 GHz but 1.37 dB and 10.7 degrees at 26 GHz and 0.99 dB and 6.0
degrees at 30 GHz. The gate branch fitted over the band brought 26 GHz to 0.54 dB and 3.3 degrees
and left 30 GHz at 0.69 dB and 6.3 degrees. Not changed further: the rows hold the model at
28 GHz, and the sweep records the band agreement beside its figures. At slow_cold and fast_hot the
agreement at 28 GHz was 0.13 dB and 0.69 degrees, and 0.03 dB and 0.23 degrees (`signoff sim`
on commit 0569e19).

**The trim holds only near 28 GHz.** On transistors, the 32 trimmed states at tt keep within
3 degrees rms only from 27.75 to 28.25 GHz, with 5.3 degrees and about 1.5 dB of spread at 27.5
and 28.5 GHz (Touchstone files of the element bench at tt, commit bce3ff9). Cause: the L1-C2
series resonance that gives the loads their 360 degrees also gives each state its own phase
slope. Not changed: the specification holds the element at 28 GHz, and a table trimmed for
another channel picks other pairs.

**A read let the frame shift.** A first logic testbench strobed load and read only with scan_en
low, so a read that also shifted the frame passed. Fix: the strobes for another element keep
scan_en high, which catches a shift on read or on load.

**Extraction in the timing session left the timer unannotated.** The flow's own timing script
extracted the routed design with OpenRCX inside the session and found 1,768 drivers without
parasitics, which makes the slack optimistic; scaling RC before extraction changed nothing. Fix:
the script extracts, scales RC by 1.11 at slow and 0.89 at fast, writes the SPEF and reads it
back.

**The third load line met the swing budget at fast_hot but not the expanding states at tt.**
The interstage was retuned (xc12 from 46 to 36 fF, the stage-1 load from 335 to 365 pH), which
unloads stage 1 from Q2's input: at slow_cold the compression ahead of Q2 falls from 0.65 to
0.38 dB of the 1 dB. On the extracted core, peak Vce at P1dB at fast_hot reads 1.776 V, and
1.794 V with four times the dwell (1.835 V before), and OP1dB at slow_cold rises from -2.81 to
-2.52 dBm (design runs of p1db on 1b89fa9 with the change as an uncommitted deck). The states
(48, 36) and (41, 13) at tt, whose loads expand, still reach 1 dB of compression only at +6.0 and
+6.3 dBm out, with 2.02 and 2.05 V on the collector, and the first of them now compresses past the
bench's upper sweep, which ran to -3 dBm in. Fix: the change is kept, and a state that the upper
sweep leaves short of compression is swept once more, to +1 dBm in (the last entry of this
section). The expanding states stay open. Analysis of the driver alone (design runs of
`pudrin.driver_p1db` on about 40 decks): at fast_hot Q2 sets the compression alone and is not
saturated, so its current swing at compression is fixed by the device and the collector swing
scales with the load line, while at slow_cold part of the compression lies ahead of Q2 and the
output-referred point also scales with the load line. The stage-2 inductor from 220 to 200 pH cost
0.84 dB at slow_cold for 59 mV at fast_hot, and 10 % more Ic2 gave 0.5 dB at slow_cold but takes
Ic2 to 5.36 mA at fast_hot, over the 5 mA budget. In the expanding states the collector swing is
set by how far the loads hold the element's gain up, which no load line of the driver changes.

**The function bench passed 15 minutes at tt in CI.** In the clean-clone run of cf40a29 its wake-up
runs at tt took 14.9 minutes, and the bench was stopped at 15 minutes as its last small-signal
deck finished, so the wake-up and stepped-state rows had no figure at tt. Cause: the model, logic
and flow benches now share the 8 cores, and the benches that follow the element's runs (function
and p1db at three corners, with six ngspice processes a run) load them about 3.6 times over.
First fix, not kept: each wake-up split into two runs over halves of its windows. Each run took
4.1 minutes on an idle machine (`signoff sim` on 3c9e4f2), but in the clean-clone run of 79fea86
the wake-up runs at tt took 14.2 to over 15 minutes, because the extra processes shared the same
cores, and p1db at slow_cold, whose upper sweep now reached +1 dBm, passed its 15 minutes too.
Fix: one run a wake-up again; the function and p1db decks solve with KLU, which made the
function runs about 10 % faster with the same figures (design runs of the function bench at tt,
2026-12-21); and p1db sweeps to +1 dBm only a state that its upper sweep to -3 dBm leaves short of
compression, which is the state (48, 36) at tt. The function runs then took 10.3 to 11.4 minutes
in the clean-clone run of 4d58c86.

## 7 A trim that holds

A part is trimmed once, at final test (27 C, 1.2 V, its own process), and then carries that table
from -40 to 85 C and from 1.14 to 1.26 V. The `hold` bench judges this: it trims at the
final-test condition of its corner's process and applies the table at the corner's own
temperature and supply, and again 10 mV higher.

**The varactor's law.** `benches/varactor.sp` holds one unit's gate at 0.6 V and sweeps its
source and drain, and prints the Vgs at which C crosses the middle of its range and the Vgs from
20 to 80 % of the range (decks of the bench with each process's models at 1.2 V, 2026-12-21).
The table gives the middle, then the width, in volts.

| Process | -40 C | 27 C | 85 C |
|---|---|---|---|
| ss | 0.508, 0.142 | 0.485, 0.167 | 0.464, 0.193 |
| tt | 0.463, 0.152 | 0.440, 0.179 | 0.419, 0.206 |
| ff | 0.417, 0.161 | 0.394, 0.189 | 0.375, 0.217 |

The middle falls 0.34 to 0.36 mV/K at every process and lies 45 mV higher at ss and 45 mV lower
at ff. The width grows 0.85 times to 1.15 times from -40 to 85 C. Cmax is 11.1 to 12.6 fF and
Cmin 3.3 to 3.4 fF. A bias that holds a code's C within 1 % of its range over temperature must
therefore move the code's Vgs with the middle and widen the span of codes with the width, and
hold both against vdd.

**The trim of final test did not hold over temperature and supply.** With the ratiometric DAC
and the vmid divider, a part trimmed at 27 C and 1.2 V with its own process and passives read
51.5 degrees rms, 12.5 dB of spread and S21 down to -12.3 dB at slow_cold, and 30.9 degrees,
8.7 dB and 0.16 dB at fast_hot; a typical part read 25.4 and 25.0 degrees at -40 and 85 C and
11.8 and 11.7 degrees at 1.14 and 1.26 V, and 10 mV of supply turned a state by 3.3 degrees at
tt and 34.2 at slow_cold (`hold` bench and its crossings on commit 76a8774). Cause: every Vgs
(vmid less its tap) scaled with vdd, and the varactor's C(V) moves with its threshold and kT/q.
Fix: the varactor bias below.

**Attempt 1: replica vmid and strings fed from the core.** vmid became 32 rfnmos units in a
diode, at the core's PTAT current, over 1.05 kohm of rppd, and each string hung from vss and took
a copy of the core current at its top. The unit's C at -40 and 85 C then lay within 1.4 to 2.2 %
rms of its 27 C curve over codes 0 to 98 (max 3.8 %), against 6 to 8 % rms (max 14.6 %)
untracked (design decks of the DACs, vmid and bias at each process, with the unit simulated at
the resulting vmid and taps). Two faults remained. The core current rose 0.56 % per 10 mV of
vdd, so vmid moved 1.7 mV and the top tap 3.2 mV per 10 mV; the cause was xmn2, whose drain
follows vdd and whose DIBL moves the core. And the span grew only 0.80 and 1.18 times at -40 and
85 C where the unit asks for about 0.82 and 1.22.

**Attempt 2: cascoded core and weighted currents.** A cascode on xmn2, biased by a long narrow
diode one Vdsat above it, cut the core's supply coefficient to 0.11 to 0.16 % per 10 mV, but
made the core current super-PTAT (0.68 and 1.34 times). Each string now takes 70 % core copy and
30 % copy of the VBE/R loop current, which falls slightly with temperature; the sum grows 0.82
and 1.22 times, as the unit asks. vmid takes a larger VBE/R share, which sets the slope of its
rppd offset, and its replica shrank to 10 units over 670 ohm. Rs went from 11 to 7.5 um to hold
stage 1 at slow_cold. The unit's C at -40 and 85 C lies within 0.5 to 1.0 % rms of its 27 C
curve, and per 10 mV of vdd vmid moves 0.5 mV and the top tap 1.0 mV (design decks, as above).
On the element this gave, on commit ec28115 (`signoff sim ... hold`, schematic of dac7, bias and
vmid, extracted core):

| Corner | rms phase error | Gain spread | S21 min | Pushing | Trim's own rms |
|---|---|---|---|---|---|
| slow_cold | 0.93 deg | 0.77 dB | 6.47 dB | 0.34 deg / 10 mV | 0.50 deg |
| fast_hot | 1.74 deg | 0.88 dB | 13.70 dB | 0.28 deg / 10 mV | 0.49 deg |

Every hold row is met. The cost is stage 1's current, which now follows the super-PTAT core:
3.52 mA at tt and 6.02 mA at fast_hot (4.52 mA before), 1.79 mA at slow_cold (1.80 before),
from the `startup` bench; the enabled supply current is 10.15 mA at tt (`idd`).

**A faster core was tried and dropped.** At 25 uA a branch the core settles slowly after enable,
and the varactor taps took about 250 ns to come within 2 mV (design decks of the DACs, vmid and
bias at tt). A core of 50 uA a branch (commit 39303ae) settled sooner, but the element bench's
operating point then failed to converge at slow_cold for some code pairs, so the core went back to
25 uA (commit ee8558f). With the 25 uA core the element is within 1 dB and 3 degrees of its final
value 130 ns after enable at slow_cold and 170 ns at fast_hot (`function` bench on commit
c0c0c9d, against the 200 ns row), where it was 80 and 70 ns with the old bias.

**The function bench stopped on a too-small time step at slow_cold.** Its first step run at
slow_cold aborted at 937 ns, in a quiet gap after a DAC step, with "timestep too small" at the
input MIM. The decks run trapezoidal steps at loose tolerances to keep each tone window short.
Tighter reltol (1e-4) passed, as did 1 Tohm from every node to ground (`rshunt`), which loads
nothing and ran faster; the settled windows of the two agree within 0.03 dB and 0.4 degrees
(scratch copies of the step deck). A trapezoid damped with xmu 0.49 also passed but read 0.8 dB
low on every settled window, because the damping adds a loss that the small-signal reference does
not carry, so it was not used. The bench now runs with rshunt.

**One step at slow_cold settled at the last window.** On its own final-test trim the slow_cold
part's step from state 8 (10, 55) to state 24 (63, 62) came within 3 degrees of its final value
only at 80 ns, the last window after a step (`function` on commit c0c0c9d, 2.1 degrees and
-0.42 dB there). The windows after a step now run every 10 ns to 60 ns and every 20 ns to 120 ns,
so a step slower than the old series still reads a settling time rather than failing at the
edge. With them the same step reads 80 ns, 0.8 degrees at 100 ns and 0.4 at 120 ns, and every
other step at slow_cold and tt settles within 60 ns (`function` at slow_cold and tt on the
circuits and bench of commit 970ac7e).

**Output compression at slow_cold on the final-test trim.** With the `p1db` bench judging the
states of the final-test trim, slow_cold read -4.07 dBm in the state (10, 55), -4.00 dBm in
(1, 69) and +0.15 dBm in (62, 64), against -3 dBm, and fast_hot read +1.81 dBm with Q2 peaking
at 1.887 V (`signoff sim ... p1db` on commit 146c52c, extracted core with dac7, bias and vmid on
their schematics). Design decks of the same commit split the tone along the path. A 0 V source at
the driver's input read its impedance, 61 + j10.5 ohm, and a second set replaced the driver by
that impedance to read the loads alone. The table gives the compression of each part at -11 dBm
in, the compression point of (10, 55), in dB.

| Part of the path | (10, 55) | (1, 69) | (62, 64) |
|---|---|---|---|
| Loads alone, rfin to the driver's input | 0.42 | 0.32 | 0.00 |
| rfin to the driver's input, driver in place | 0.66 | 0.48 | 0.06 |
| Driver, its input to rfout | 0.38 | 0.22 | 0.29 |
| Stage 2, c1 to c2 | 0.27 | 0.10 | 0.23 |

The loads compress first. The driver's input impedance falls 0.36 dB under drive and adds about
0.2 dB at its input, and the driver itself adds 0.2 to 0.4 dB, most of it in stage 2, whose
4.13 mA at slow_cold is close to the peak current that its load line asks at -4 dBm out. The
loads' share is largest where C2 sits low on its C(V), whose transition is narrowest at -40 C.
In the state (18, 72) the path to the driver's input alone loses 1.1 dB at -13 dBm in, and the
element reads -8.7 dBm out, so no change of the driver can bring such a state to -3 dBm.

Attempt 1 took i1 from 30 % core copy and 70 % VBE/R copy, so Ic1 became 2.72 mA at slow_cold
(1.79 before), 3.51 mA at tt and 4.59 mA at fast_hot (6.02 before), and scaled i2 by 1.2, for
4.92 mA of Ic2 at slow_cold. The design decks read -2.80, -2.62 and +1.38 dBm in the three states
above. The bench gave -7.77 dBm (a scratch copy of commit 146c52c). The larger Ic1 moved the
driver's input impedance to 69 - j0.6 ohm, the trim at 27 C picked other pairs, and (18, 72)
became the state of least gain. In that state the tone also read 0.54 dB under the state's S21.

Attempt 2 left i1 alone and held Ic2 flat. i2 takes a larger VBE/R copy, and a sink mirrored
from the core takes a PTAT share out of it, so Ic2 is 5.21, 5.14 and 4.90 mA at slow_cold, tt
and fast_hot, against 4.13, 4.55 and 5.04 mA before. The bench read -2.49 dBm (a scratch copy of
commit 146c52c). On commit f133039, whose sink reference carried the junction areas of its own
10 um width, the operating point of the tone deck failed at slow_cold in the state (3, 58).

Attempt 3 gave the sink reference the core copy's 8 um and the sink 4 um fingers, which keeps
the ratio of 6 and the currents within 2 % (Ic2 5.23, 5.19 and 4.98 mA at slow_cold, tt and
fast_hot), and every deck converged. Its figures are given below, all from `signoff sim` on
commit d491eb0 at one corner, extracted core with dac7, bias and vmid on their schematics. The
figures before come from commit 146c52c for `p1db`, from commit ec28115 for `hold` (above), and
from the clean-clone run of 4d58c86 for the others.

| Figure | Corner | Before | Commit d491eb0 |
|---|---|---|---|
| OP1dB, worst judged state | slow_cold | -4.07 dBm | -2.46 dBm |
| OP1dB, worst judged state | fast_hot | 1.81 dBm | 1.75 dBm |
| Peak Vce of Q2 at P1dB | fast_hot | 1.887 V | 1.889 V |
| Hold rms phase, spread, S21 min, pushing | slow_cold | 0.93 deg, 0.77 dB, 6.47 dB, 0.34 deg | 0.76 deg, 0.90 dB, 6.60 dB, 0.37 deg |
| Hold rms phase, spread, S21 min, pushing | fast_hot | 1.74 deg, 0.88 dB, 13.70 dB, 0.28 deg | 1.72 deg, 0.88 dB, 13.67 dB, 0.31 deg |
| Least mu | slow_cold | 1.057 | 1.057 |
| Ic1, Ic2 after a supply ramp | slow_cold | 1.80, 4.13 mA | 1.79, 5.23 mA |
| Enabled supply current | tt | 10.23 mA | 11.10 mA |

At tt the `element` bench read 0.47 degrees rms, 0.74 dB of spread, S21 of at least 10.44 dB
and S11 of at most -14.84 dB on the same commit. The judged states at slow_cold were (44, 35),
(3, 58) and (60, 60), at +5.51, -2.46 and +4.16 dBm. The trim picked other pairs than on
commit 146c52c once more, so the row is met only while the trim leaves out pairs such as
(18, 72), whose loads compress first, and the trim has no rule that does so. In (44, 35) the
loads expand, and Q2 peaks at 1.934 V at slow_cold. Without the start-up kick the core rests at
zero and takes the sink and Ic2 with it, so `startup_stage1` still catches that fault.

**At tt the row is missed in another trimmed state.** The clean-clone `.ci/run` of commit a418dc6
read -4.13 dBm at tt in the state (52, 74), whose tone compressed by 1 dB at -14.6 dBm in, with
-2.70 dBm in (58, 69) and +3.78 dBm in (64, 64); slow_cold read -2.46 dBm and fast_hot +1.75 dBm.
A state's loads compress where the real part of the second derivative of ln S21 over the codes
is negative, since the RF swing averages C(V) over its curvature. On the composed grids of final
test in that run, the sum of that curvature over C1 and C2 ranks every judged state at every
corner in the order of its OP1dB: -0.0049 per code squared in (52, 74), -0.0019 in (58, 69) and
+0.0043 in (64, 64) at tt. A trim that leaves out pairs below -0.0015 could not place the states
(10.5 degrees rms at best at tt), because 14 of the 32 trimmed states lie below it, down to
-0.0065 in (45, 73), and the phases they cover are reached at the gain floor only on such pairs
(13 states at slow_cold and 15 at fast_hot). The bench judges three states, so the element's
worst state over all 32 can lie below its figure. The row therefore stays open in `signoff/pending`, and the cure is in the loads: a
lower RF swing across each varactor, or varactors in anti-series so that the curvature of one
half cancels that of the other.

**All 32 states at tt.** The bench's three states do not include the worst one. A scratch run of
the p1db sweep over all 32 states of the element bench's tt trim, on the corner header and
extracted cells of the clean-clone run of a418dc6, read the least OP1dB at -5.39 dBm in (45, 73),
the state of most negative curvature above. Five states fall below -3 dBm: (45, 73) -5.39,
(37, 75) -4.71, (28, 74) -4.39, (55, 71) -4.15 and (52, 74) -4.13 dBm. In the states whose loads
expand Q2 peaks higher than in the judged ones, at up to 2.055 V in (49, 28), 2.048 V in
(46, 21) and 2.011 V in (52, 29), where the judged states at tt peak at 1.770 V.

**The documents called the compression row met.** In the clean-clone run of a161624 the three
states that `p1db` judges met the row at every corner, and the README and the datasheet then said
that every row was met. Cause: the bench picks its states by gain and by phase slope, not by the
loads' curvature, and the scan over all 32 trimmed states had last run on the circuits of
a418dc6, before the bias core's pg branch was doubled. A scan of all 32 states of the final-test
table on the present circuits, made outside the project's benches and not kept, missed the row at
tt and at slow_cold, and at ss, 85 C, 1.14 V with wcs passives and HBT, in states whose C2 code
lies near 70 to 75. Its figures are not quoted, since no bench of the project made them. Fix: the
README, the datasheet and `op1db_all_states` in `signoff/pending` state the row as missed over
the 32 trimmed states. The cure is still in the loads, as above.

**The rms phase error's definition was not stated.** Every bench takes the rms of the 32 state
errors less their mean (`phase_errors` in `pudrin/measure.py`), while the datasheet's state table
gives each lag from state 0. A reader who takes the errors from state 0 and keeps their mean
reads a higher figure than the benches judge, most of all for a part trimmed once at 27 C and
1.2 V and run at the ends of the range, where every error then carries state 0's own drift. Fix:
section 5 of the datasheet states the definition, and the README points to it.

**One trim at the crossings.** `make crossings` on commit a794de3 (every block on its
schematic) took a typical part trimmed at 27 C and 1.2 V to -40 and 85 C and to 1.14 and 1.26 V, and
every hold row was met, at worst 1.68 degrees rms and 0.94 dB of spread at 85 C. The crossing
ff_hot_low (ff, 1.14 V, 85 C, bcs passives and HBT) read 2.41 degrees rms, 1.011 dB of spread
and 0.560 degrees per 10 mV, so the spread and the pushing rows, set at slow_cold and fast_hot,
are missed there by 1 % and 12 %. The low supply at 85 C adds to the fast process's spread, and
the item stays in `signoff/pending`. The first run of the crossings, beside the clean-clone run
at the lowest priority, timed four grids out at 15 minutes; the second ran alone.

**Run times in CI.** The function bench took 10.4 minutes at fast_hot in the clean-clone run of
a418dc6. Its tone windows were thinned (every 10 ns from 50 ns after enable, and at 80 and
120 ns past 60 ns after a step), and the run of 597d356 took 10.0 minutes at most. The run of
35804fe, alone on the machine, took 134 minutes in all against 118 and up to 11.7 minutes for a
run (function at fast_hot, p1db at slow_cold 11.4, flow 10.7), so the 10 minute target is not
held with margin. Each of function, p1db and hold first trims its part at final test (taps,
grid, four-port) before its own simulations, and the item stays in `signoff/pending`.

**The 10 minute target, met.** The heavy runs of CI overlap: three function runs, two p1db runs,
two hold runs and the flow start within two minutes of each other once the element runs end and
share the eight cores, so each took about as long as the whole phase (about 10 minutes), and only
less work in all could shorten it. Three cuts, each with its check:
the function bench reads 44 tone windows instead of 84 (at 50 ns and every 20 ns from 100 to
200 ns after enable, and at 20, 40, 60, 80 and 120 ns after a step) in five runs instead of four;
p1db sweeps each state once from -21 to +1 dBm in, where three shorter sweeps one after another
took twice as long at slow_cold; and the trim at final test reads its taps in steps of 16 codes
held 150 ns and solves its load grid by plain Newton. The tap reads had lain up to 0.29 mV short
of the operating point at the top codes (a code step disturbs the string, whose current source
recovers with a time constant of about 27 ns), and now lie within 0.11 mV of it at tt; the grid
gives the same S-parameters within 1e-10. The flow runs on four cores. The clean-clone run of
dfcc08f took 17 minutes in all and 7.6 minutes at most for a run (p1db at fast_hot), 98 minutes
of runs in all against 134 (`doc/run-times.md`). The wake-up and switching times are now read to
20 ns (the wake-up at fast_hot reads 180 ns, 170 ns before). The single sweep reads OP1dB within
0.1 dB of the three sweeps (-4.08 dBm at tt against -4.13 dBm, -2.37 at slow_cold against
-2.46), because the driver's bias nodes follow the drive's history over the levels before.

**A CI run timed out beside design jobs.** The clean-clone run of 2800d9a ran beside three
design jobs started at nice 19, and function at fast_hot, p1db at fast_hot and the flow passed
their 15 minutes. With the kernel's automatic grouping of processes by session, nice ranks
processes only within a session, so the jobs took an equal share of the cores. The runs of
dfcc08f were made with the other sessions' groups at nice 19 (`/proc/PID/autogroup`).

## 8 Every leaf drawn

**vmid woke too slowly behind the bias core.** With vmid alone on both Pi loads and iv replayed
from the schematic bias, vmid came within 2 mV of its final value 213 ns after enable at tt,
244 ns at slow_cold and 259 ns at fast_hot, against 200 ns (`vmid_wake` design runs, vmid on its
schematic). Cause: vmid moves about 0.84 mV per uA of iv (xrx plus the replica's 1/gm), and iv
took 192 to 236 ns to come within 1 % of its final value. iv follows the core, whose pg node
carries about 4 pF of mirror gates, two thirds of them xmpo1's, behind one 8 um diode, and
settled with a time constant of 45 to 55 ns. Holding the cascode gate ideal cut iv's settling
only to 160 to 192 ns, and taking xmpo1's gate off pg cut it to 73 and 92 ns at tt and fast_hot
(design decks). Fix: xmpo1 belongs to the driver and stays, and the pg branch runs at twice the
core current through a second diode, xmp3, with xmn2, xmnc2 and xrs scaled to match. Every diode
and copy carries what it did, and the conductance at pg doubles. iv now settles in 93 to 149 ns,
and vmid in 124 to 159 ns on its schematic and 123 to 158 ns extracted. The element at tt reads
0.48 degrees rms and 0.74 dB of spread (`signoff sim` of the element bench at tt).

**The drawn bias lost loop margin to the wiring on x.** In the first floorplan the loop mirror
sat two rows below the top and xqb in the bottom NMOS row. x ran the height of the cell with
19 fF, and the extracted bias read 52.7 degrees at fast_hot against 61.0 on the schematic. x is
xqb's base on the 34 kohm of xrc: 20 fF on x costs 10.5 degrees at fast_hot, while 20 fF on y,
pc, no or eb costs at most 0.5 degrees (design decks on the schematic). Fix: the loop mirror,
xmnc and xqb sit at the bottom right beside the x end of xrc. x now carries 6.3 fF, and the drawn
bias reads 57.6 degrees at fast_hot.

**Resistor vss ends shorted x in the first draw.** The vss stubs of the outer resistor columns
crossed the inner column at the height of xrc's x end, and LVS reported x joined to vss. Fix:
each resistor column starts 2 um above the last, so the stubs pass beside resistor bodies, not
their ends.

**The drawn bias and vmid slowed every transient of the element by half.** Magic writes every
finger and dummy as an instance: 254 MOS in the bias and 33 in vmid, against 45 and 4 in the
schematics. A stepped tone of the whole element (one state, six levels, tt) took 59.5 s with
those extractions against 43.6 s on the schematics, which would have put the heavy runs of CI
back over 10 minutes. Fix: `make extract` merges each group of parallel fingers (same model,
width, length, gate, bulk and drain-source pair) into one instance of ng fingers with the
group's total width and junction areas, and drops the dummies whose four terminals sit on one
net; the wiring capacitors stay as extracted. The same tone took 44.2 s and read within 0.01 dB
of the unmerged extraction at every level. Both leaves are signed off on the merged netlists.

**The element found no operating point at slow_cold on the drawn bias.** The clean-clone run of
32ce3a4 gave the element the drawn bias and vmid, each merged as above. At slow_cold the element
bench's tap run and three of the four p1db gain runs failed their operating point (dynamic and
true gmin stepping, source stepping and the transient op, on Q2), while every other run passed.
Scratch runs of the whole element at slow_cold at six code pairs converged with the bias on its
schematic and on its unmerged extraction, and failed at one of two pairs with the merged bias,
also with its one-net dummies kept as groups; with the dummies kept as extracted it converged.
The operating point of the bias at -40 C in the slow process lies close to the edge of what
ngspice's stepping finds, and the netlist's order of devices decides it. The element keeps the
bias on its schematic for now, the drawn bias is signed off alone (`signoff/bias.toml`), and the
item stays in `signoff/pending`.

**A wake run of the function bench found no operating point at fast_hot.** In the clean-clone run
of 3e587e5, with vmid on its merged extraction and the bias core's pg branch doubled, the first
wake run at fast_hot (the element disabled at the start) failed its operating point, gmin and
source stepping and the transient op all included, on Q2. The same deck converged with vmid on
its schematic, with the bias of the run before, without KLU, and with rshunt at 1 Gohm instead of
1 Tohm (scratch copies of the run's own deck). Fix: the function bench runs at 1 Gohm, which
draws 1 nA at a volt from a node and keeps KLU.

**dac7 failed NBL.a at the ends of its gate row.** The well ties at each end of the row failed the
minimum buried-layer width (4 errors): the deck grows a buried layer 1 um inside every wide well,
and near the well's ends a tie's own buried layer met it in a sliver. Fix: the ties stay at least
2 um clear of the row's ends.

**The DNL bench was far too slow as a plain DC sweep.** On the extracted dac7 at tt a 128-code
sweep with the bias in the circuit took 14.5 CPU minutes: plain Newton failed on 112 of 128 code
changes, so each point fell back to gmin stepping, and the default solver factored the matrix of
about 3,900 equations in 126 s against 4.6 s for KLU on 8 codes. Fix: KLU, a Gray-code sweep
(3,489 against 5,582 iterations on 16 codes), and the bias in a run of its own at code 0 whose
string current an ideal source then carries; a corner takes about 1.5 CPU minutes.

**The DNL sweep found KLU singular at slow_cold.** Gmin and source stepping and the transient
operating point failed with "singular matrix" on the models' noise nodes. Fix: rshunt of 1e12,
which draws under 1 pA from a tap.

**A transient DNL reading did not settle.** Stepping the codes every 40 ns took 8.4 CPU minutes,
and the output still moved 657 uV between 60 % and 98 % of each step (0.014 LSB of DNL against
0.0008 at the operating point). Fix: the bench reads each code's operating point.
