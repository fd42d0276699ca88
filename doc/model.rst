Loop model
==========

The model describes the loop in the phase domain with parameters measured on the blocks at the corner being judged. The bench ``model`` (``python3 -m teamclock.model``) runs short ngspice decks on the netlist that signoff supplies, keeps the results as one parameter record (``parameters.json`` in the run folder), and computes the loop's bandwidth and phase margin from it. The noise estimate and the time-stepped acquisition model read the same record, so every model figure of a corner rests on that corner's own block runs. The bandwidth and phase margin rows read the shorter bench ``linear`` (Linear bench, below), which makes its own runs of the blocks that set the linear loop. Nothing is carried from one run to the next, and neither bench reads a file that the other writes.

Measured parameters
-------------------

Each block is simulated with the real neighbours that it has in the pll: the pump and the buffer take their currents from the bias cell, the buffer holds the pump's dump node, the oscillator drives the spine and sampler pi on every phase and a div2 on its tap, and clocks come from a 50 Ohm source with 100 ps edges through a kit inverter (sg13g2_inv_2). The detector takes its inputs as in the loop: the reference through that inverter, and fb from the divider's last div2, whose clock comes from a kit inverter (sg13g2_inv_1) as from the stage before it, each loaded by its wire and the logic's input cell.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Parameter
     - Run
     - Reading
   * - R, C1, C2 of the lpf
     - AC run of the lpf alone with its preset low, held at 0.575 V, 1 kHz to 1 GHz
     - Least-squares fit of Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2 from 10 kHz to 200 MHz, which must match the response within 5%
   * - Other capacitance on vctrl
     - Same deck, the whole vctrl node: lpf, idle pump output, buffer input, vco input and 6 fF of wire
     - Mean capacitance that the loads add to the lpf alone from 100 kHz to 10 MHz, added to C2
   * - Preset voltage and drive resistance
     - DC sweep of a source that forces vctrl on the lpf with preset asserted
     - Zero crossing of the current and the slope there, which include the divider and the switch
   * - Tuning curves
     - Static runs at the preset voltage that decide the search's band, one transient of that band in which vctrl rises from 0 V to vdd and falls back in six cycles each way, static runs across it, and a static run of each of its neighbours at the preset
     - See below
   * - Pump currents
     - DC sweep of the output from 0 V to vdd in 61 points, with up on in one copy and down on in another
     - Up current into the output and down current out of it
   * - Delay of the fb path
     - Transient of the detector and pump with the loop's inputs, three cycles at zero offset
     - How much later fb reaches the detector after its clock's source than ref after its own, so that the schedules below place each offset at the detector
   * - Charge per cycle
     - Two transients of the detector and pump with the loop's inputs, 39 offsets from -30 ns to +30 ns in rising order, each after one settling cycle: within 500 ps of zero the pump drives the lpf, the buffer, the window monitor and the wire on vctrl as in the pll, and beyond it the pump's output is held at the lock voltage, because a cycle's charge there would move vctrl by tens of mV
     - Net charge out of the pump over each kept cycle (two within 200 ps of zero, one beyond), against the offset measured at the detector inputs
   * - Reset pulse
     - The first of the two runs
     - Time for which up and dn are both high, mean over the cycles within 30 ps of zero offset
   * - Pump mismatch
     - DC runs of one pump with up on and then down on, for seeds 1 to 5 of the kit's mismatch libraries
     - Up and down currents at the lock voltage for each seed

Every deck uses trap integration. Frequency runs take at least 50 steps a cycle. The charge run uses trtol=1, because the default step crossed a 30 ps detector edge in one step and left the charge near zero offset scattered by more than 1 fC.

Tuning curves
~~~~~~~~~~~~~

The search's band is decided first, by static runs at the measured preset voltage. The (6 + band) law applied to a static run of band 7 names the first band, and static runs step from it, up or down, until two neighbouring bands bracket 500 MHz; the one nearer 500 MHz is kept, as the search rule does with its counts.

The kept band's coarse curve comes from one ramp. The bias lines of the ring follow vctrl with a lag of a few ns, so a frequency read against vctrl during a ramp lies below the static curve on the way up and above it on the way down. The band is therefore ramped up and down, and vctrl is passed through a first-order lag whose time constant (0 to 10 ns in 0.25 ns steps) is chosen to make the two branches agree. Every period of every phase gives a point, and a straight-line fit over 50 mV either side of each node (widened up to 0.3 V where the points thin out at the ends) gives the curve on a 25 mV grid from 0 V to vdd. The error of the coarse curve of the kept band against its static points inside the control window is printed as tuning_coarse_error_pct. It was 1.7 to 6.4% at the three corners and 15.4% at the cold crossing, in runs that ramped every band (before the runs of the extracted vco).

The kept band is then measured by static runs at 0, 0.35, 0.45, 0.7 and 0.8 V, vdd and the preset. Inside the control window its curve is a monotone cubic through the static points there. Outside the window the coarse curve keeps its shape, times a correction that is exact at each static point and linear in vctrl between them, so the knees near 0.2 V and 1.0 V come from the ramp. Both neighbours of the kept band, where a retry goes, get a static run at the preset and the kept band's shape scaled through it. Every other band has that shape too, scaled to a frequency at the preset taken in proportion between the measured bands around it, or by the law beyond them, and is listed in the parameters' notes as law_bands. The search's counts read each band at the preset alone, and only on which side of 500 MHz it lies: the bracketing pair is measured, so a band below it runs below 500 MHz and a band above it above, and static runs that do not rise with the band fail the bench. The search's choices therefore do not depend on the scaled bands. The cold start does a little, through the phase that the divider reaches while the search counts in them, which sets the phase error when the pump starts: it went from 17.26 to 17.55 us at tt and from 17.78 to 16.37 us at slow against runs with a static run of every band at the preset (model bench, extracted vco), with the lock flag at 24.18 us in all four. A static run at the lock voltage must then agree with the curve within 0.5%, or the bench fails.

An earlier version ramped all sixteen bands and started the search from their coarse curves. Both reach the same band, because the static runs that bracket 500 MHz decide it (pytest cases check this on rings far from the law), and the block runs took 5.9 CPU minutes at tt against 3.8 with static runs of every band and 2.4 with the neighbours alone (extracted vco).

A static run settles for 3 ns and two more cycles before its frequency is read over the following cycles.

Lock point
----------

The search counts fb over 64 reference cycles at the preset voltage, keeps the highest band whose count is below 64, and then keeps the next band up instead where that count lies nearer 64 (a tie keeps the lower band). The model applies this rule to the expected counts, 64 f / 500 MHz, without the quantisation of one count. The lock voltage is where the kept band's curve gives 500 MHz, and Kvco is that curve's slope there, from a central difference of 10 mV either side.

Linear loop
-----------

The open-loop gain is

    G(s) = Kd Z(s) (2 pi Kvco / s) / N exp(-s T/2)

with N = 16 and T the reference period. The sampling delay T/2 is 16 ns. The filter impedance is

    Z(s) = (1 + s R C1) / (s (C1 + C2 + s R C1 C2))

where C2 holds every capacitance on vctrl. The detector gain Kd in A/rad is the charge per radian of reference phase times the reference frequency. With the charge per unit of time offset q' (the least-squares slope of the charge curve within 30 ps of the lock offset, where the curve rises through zero, in A), the charge per radian is q' / (2 pi f_ref), so Kd = q' / (2 pi). The bench prints q' as detector_gain_ua.

The bandwidth is the frequency at which the magnitude of G is 1, and the phase margin is 180 deg plus the phase of G there:

    phase(G) = -180 deg + atan(w R C1) - atan(w R C1 C2 / (C1 + C2)) - w T/2

with w = 2 pi f and every term in degrees.

Closed-loop transfers
~~~~~~~~~~~~~~~~~~~~~

``teamclock.linear.LinearLoop`` gives the output phase (rad) per unit of each source as a complex function of offset frequency:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Source
     - Unit
     - Transfer
   * - Oscillator phase (the ring, and bias and V-to-I noise turned into phase through Kvco)
     - rad
     - 1 / (1 + G)
   * - Reference input phase (detector, divider)
     - rad at the reference
     - N G / (1 + G)
   * - Current into vctrl (pump)
     - A
     - Z (2 pi Kvco / s) / (1 + G)
   * - Voltage in series with R
     - V
     - (1 / s C2) / (R + 1 / s C1 + 1 / s C2) (2 pi Kvco / s) / (1 + G)

Linear bench
------------

The rows bandwidth, bandwidth_stretch and phase_margin read the bench ``linear`` (``python3 -m teamclock.linear``, ``teamclock.blocks.measure_linear``). It takes the figures of the linear loop at the corner the way the block runs above take them, and leaves out the pump sweep, the mismatch runs, the noise, the supply runs and the acquisition. The filter's R, C1 and C2 with every other capacitance on vctrl and the preset voltage come from the same decks. The band comes from the same static runs at the preset, with the band that the (6 + band) law names and both its neighbours run side by side after band 7. The kept band is then run at the static points inside the control window alone (0.35, 0.45, 0.7 and 0.8 V and the preset). The model bench's curve inside the window is the monotone cubic through exactly these points, so the lock voltage and Kvco are the model bench's without the ramp and the points outside the window. The bench fails where 500 MHz lies so near the outer points that Kvco's central difference would reach beyond them. The static run that checks the curve at the lock voltage is left out, because the model bench makes that check at every corner. The charge deck runs over the offsets within 100 ps of zero alone, which hold the detector gain's span about the lock offset, split into eight runs, and the clock path's delay is taken at the preset beside the search, because vctrl does not load the detector's inputs. A static run takes its time step and length from a guess of its frequency. Here the guess is a straight line through the band's frequency at the preset with the slope that the oscillator's secant search starts from, where the model bench takes the ramp's curve, so the two benches' static points differ through the step alone.

Runs that do not wait on each other's results go side by side, each a one-thread ngspice in a folder of its own: the filter and the clock path's delay beside the search, the window's points, and the charge runs. At most eight run at once, and never more than the machine's cores. The environment variable TEAMCLOCK_WORKERS sets fewer, and 1 runs them in turn with the same figures.

The bench prints bandwidth_mhz and phase_margin_deg, and the figures that set them: lock_band, lock_vctrl_v, kvco_mhz_per_v, detector_gain_ua, reset_pulse_ps, r_kohm, c1_pf, c2_pf, preset_v, switch_kohm, the frequency of each band run at the preset (preset_bN_mhz) and cpu_min. The model bench prints its own bandwidth_mhz and phase_margin_deg from its whole block runs, as information. The planted faults aimed at the bandwidth and phase margin rows rerun this bench, never the model bench.

Conventions
-----------

An offset is t_fb - t_ref at the detector inputs, positive when the feedback lags. Charge is positive into vctrl, which raises the frequency. Pump currents are magnitudes, the up source into the output and the down sink out of it. The charge curve is taken at the lock voltage and scaled by the pump's current at any other voltage, the up side for a lagging feedback and the down side for a leading one, so that it falls to nothing where the pump runs out of headroom.

Static phase error
------------------

The static phase error (static_phase_error_ps) is the offset at which the charge curve rises through zero, the crossing nearest zero offset where there are several. A locked loop settles there, so it is compared with the settled fb - ref offset of the loop runs. That holds only when the detector sees its inputs as in the loop. The reference comes through its kit inverter, and fb from the divider's last div2, whose output edge (about 108 ps from 20 to 80% at tt) is much slower than an inverter's (about 30 ps). The detector fires later after the 50% crossing of the slower edge, so at zero offset its up pulse is wider than its down pulse, and the loop settles with fb early (Static phase error of the model, in the loop's design failures). The loop bench prints, as information, the net charge of a cycle at zero offset and its parts from one more run of the detector and pump with the loop's inputs, in two copies: zero_total_fc, zero_injection_fc (the copy with its current sources off, which leaves the switches' charge injection and clock feedthrough), zero_pulses_fc (the rest: the up and down pulses and the charge shared at the dump node), the pulse widths zero_up_width_ps and zero_down_width_ps, and the buffer's offset zero_buffer_offset_mv, which sets that sharing.

Spur from mismatch
------------------

As information the bench takes the seed whose up and down currents differ most and shifts the charge curve by the change of each current over the time that it flows (the reset pulse, plus the offset for the leading side). The static phase error is the offset where that curve crosses zero. The spur comes from the fundamental of the up and down current pulses at that offset, through the pump's closed-loop transfer, as a peak phase deviation beta and a sideband of 20 log10(beta / 2). It leaves out the current's shape within a pulse.

Noise
-----

The jitter figure is an estimate from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in transient, so every source is built from two kinds of run on the corner's netlist: a transient that gives a sensitivity, and .noise at bias points taken from that transient. At a bias point the circuit's nodes are held by sources at their transient voltages, so that the operating point is the one of that instant, and the noise of the devices on a node is read as the current through that node's holding source. The reference's own noise is outside the IP and is left out of every figure.

The oscillator runs at the lock band and control voltage that the search rule gives on the measured tuning curves, with its bias cell, the spine and sampler loads on every phase and a div2 pair on the tap. The edge paths of the divider, detector and pump are run in a second circuit, with the tap and the reference driven from a 50 Ohm source through kit inverters and the pump's output held at the lock voltage. Every transient uses trap integration with 200 steps a cycle of the oscillator.

Sources
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 30 30 24

   * - Source
     - Sensitivity
     - Device noise
     - Path to the output
   * - ring
     - h(t), the step of the later ring edges per unit of charge into ring0 (s/C), from 20 kicks of 4 fC at 20 points of the cycle in one transient, against a run without kicks
     - noise current into ring0 at 12 points of a settled cycle, with the ring nodes and the bias lines held, split per device into a white floor and a flicker part
     - loop high-pass 1/(1 + G)
   * - bias, V-to-I and replica
     - frequency per ampere of current into nbias and into pbias, from 10 uA steps
     - noise current into nbias and into pbias, each held (the bias cell, the filtered fixed share, the V-to-I and replica branches and the mirrors of both lines)
     - loop high-pass 1/(1 + G)
   * - band switches
     - frequency per ampere of noise current across the switch of each gate line that is on, from 5 uA steps through the switches and the on-resistance of each
     - noise current into each of those gate lines, held with nbias and pbias (the switch's channel and anything else on the line)
     - loop high-pass 1/(1 + G)
   * - pump
     - none
     - output current noise with both sources on, weighted by the reset pulse's share of the reference period
     - Z(s) (2 pi Kvco / s) / (1 + G)
   * - filter resistor
     - none
     - 4kTR at the corner's temperature
     - the R-C1 branch's share of vctrl, through the oscillator and 1/(1 + G)
   * - divider and detector
     - slew rate and net device current at each crossing on the paths from the tap through the divider and detector to the pump's down switch, and from the reference input to the up switch
     - noise current into each of those nodes at its crossing
     - N G / (1 + G), as timing noise at the detector
   * - phase buffers
     - the same, along the worse of the buffers of ph0 and ph5, one from each ring
     - the same
     - none, at the output

The ring's phase noise follows from its impulse sensitivity and the cyclostationary noise current S(t) = W(t) + K(t)/f into one node. With n = 5 stages of their own uncorrelated devices, the means taken over one cycle and the flicker summed over the devices d::

    S_phi(f) = n w0^2 mean(h^2 W) / (2 pi f)^2 + n w0^2 sum_d mean(h sqrt(K_d))^2 / (f (2 pi f)^2)

where S_phi is the one-sided phase noise in rad^2/Hz and L(f) = S_phi / 2. Two more kicks of 8 fC repeat the phases just before ring0's own crossings, where the sensitivity is largest, and each must step the edges by twice the single kick's step within 10%, so that the kicks are known to be small. The current lines give a frequency noise (Kn^2 Sn + Kp^2 Sp) in Hz^2/Hz and a phase noise of that over f^2. The line's own settling after a step (a time constant of a few oscillator cycles) is not carried into the spectrum, which overstates this source slightly above about 10 MHz. The band switches are a source of their own (Band switches, below), because the gate lines are held while the ring is read and left free while the current lines are read, so neither of those sources holds them.

An edge's timing noise is taken from the charge that the noise current puts on the node in the half swing before the crossing, over tau = (vdd/2)/slew, with the net device current I at the crossing as the holding source reads it. The white variance of one edge is W tau / (2 I^2) and the slow part is (tau / I)^2 K / f. The white part is spread as 2 sigma^2 / f_edge over the edge rate (31.25 MHz for the divider and detector, 500 MHz for the buffers). The pump's white noise reaches vctrl only while both sources are on (a share d of the period), and its flicker, slow beside the reference period, as d times its value, so the average output current noise is d W + d^2 K / f.

The integrated jitter is sqrt(integral of S_phi df) / (2 pi f0) from 10 kHz to 15.6 MHz for each source, and the total is the root-sum-square of the seven. The model bench prints jitter_ps, jitter_SOURCE_ps and pn_SOURCE_dbc_hz at 1 MHz for every source (SOURCE is ring, bias, switches, pump, resistor, divider or buffers), pn_total_dbc_hz, and pn_ring_free_dbc_hz, the free-running ring's phase noise at 1 MHz. It writes the spectra to noise.json in its run folder, from which doc/plots/phase_noise_tt.png is drawn.

Band switches
~~~~~~~~~~~~~

Each stage's four binary legs take their gates from the gate lines ngate0 to ngate3 and pgate0 to pgate3, and a band bit ties its two lines to nbias and pbias through a transmission gate. The switch carries no signal current, but the thermal noise of its channel moves the line, and with it the current of that leg in all five stages. Only the lines whose bit is on at the lock band are counted. A line whose bit is off is held at its rail by the off switch, and its legs carry no current.

For each line that is on, the ring's noise deck adds two points at the first of the ring's bias points, with every gate line and both bias lines held. The first reads the noise current S_j through the line's holding source, which is the noise of a source across the switch, together with anything else on the line. The second holds the line 5 mV higher, and the change of the held current gives the switch's on-resistance R_j.

The sensitivity comes from a 5 uA step of current from the bias line into every line of one side that is on, across its switch. The n side's step comes 19 cycles after the nbias step in the plain run, and the p side's after the pbias step in the kicked run, so each of the two runs is six cycles longer. Every leg of one side is a unit of the same device with its gate at the bias line's voltage, so one gain per unit serves every line of that side. It is read over the third and fourth cycles after the first edge that follows the step, against the two cycles before it:

    K_u = delta f / sum_j u_j delta V_j

where u_j is the line's units per stage and delta V_j its mean rise above the bias line over the same cycles. Dividing by the lines' own rise over those cycles takes out most of what the lines still have to settle. The frequency of the p side still moves a little after the cycles read, so its gain is read slightly low. A noise current across a switch moves its line by that current times R_j, so the switch's gain is K_u u_j R_j in Hz per ampere, and

    S_phi(f) = sum_j (K_u u_j R_j)^2 S_j / f^2

which passes the loop's high-pass like the ring. The design aims for the switches 10 dB below the ring's own noise at 1 MHz. pn_switches_dbc_hz and pn_ring_dbc_hz pass the same transfer, so their difference is the free-running one.

The lines' time constant is read from the same steps. The line's voltage less its bias line's is integrated from the last ring edge before the step to the end of the cycles read, so that the ripple of the ring's edges spans whole cycles and drops out. The area above the rise, normalised to the step current times R_j, is the time constant of one RC plus half the step's 50 ps edge, and the tail beyond the cycles read is added for one RC. The bench prints the slowest line's time constant as switch_line_ns and the largest on-resistance as band_switch_kohm. The p lines, whose legs are four times as wide, are the slower. The time constant sets the line's lag on a band change near the lock point. Its corner, 1/(2 pi RC), lies far above the 15.6 MHz at which the jitter integral ends, so it is not carried into the spectrum. A band change that starts from the rail is slower than switch_line_ns, because the switch conducts less far from its bias (vco design failures, Band leg lines slow at ss and -40 C).

Like every other source, the switches' figure is an estimate from simulated sensitivities and device noise, taken at one bias point of the ring's cycle.

Supply
~~~~~~

The ring's frequency moves with vdd, so noise on the supply above the loop's bandwidth becomes jitter. The supply is outside the IP, like the reference, and its noise is therefore a source of its own, given per mV of a stated noise and kept out of jitter_ps and its root-sum-square. The bench measures the pushing Kp at the lock band and lock voltage from two frequency runs of the oscillator circuit, with vdd 10 mV below and 10 mV above the corner's value and vctrl held by its source. The bias cell, the vco, the band bits and every load are on that one supply, and both runs take about six cycles at 60 steps a cycle of 500 MHz, in one ngspice process of their own. The stated noise is white, 1 mV rms at vdd spread evenly from 10 kHz to 100 MHz, and it is carried through the loop like the current lines' noise (teamclock.supply)::

    Kp = (f_high - f_low) / (v_high - v_low)
    S_v = v_rms^2 / (f_b - f_a)
    S_phi(f) = Kp^2 S_v / f^2

where S_v is one-sided in V^2/Hz. S_phi passes the high-pass 1/(1 + G) and is integrated from 10 kHz to 15.6 MHz like every other source. The bench prints pushing_mhz_per_v and supply_jitter_ps_per_mv, the jitter for each mV rms of that noise, which scales with the rms for a noise over the same band. Each run starts from its own operating point, so Kp is the static pushing, and it is applied at every offset. The fixed share's filter near 60 kHz and the lines' own settling can make the pushing at higher offsets differ from the static value, which the estimate does not carry. At 60 steps a cycle the pushing reads about 5.5% above runs at 200 (154.0 against 145.7 MHz/V in band 4 at 0.575 V at tt, extracted vco, runs of the oscillator circuit outside the benches), and the jitter per mV by as much.

A run of the model bench alone at tt (``signoff sim`` on the commit that brought this source, extracted vco and every other block's schematic) gave a pushing of 116.3 MHz/V at the lock point (band 4, 0.497 V) and 4.01 ps of jitter per mV rms of white supply noise, an estimate from the simulated pushing and the stated noise. The same run gave a jitter_ps of 7.12 ps, which the supply does not enter. The two supply runs add about 0.2 CPU minutes to a bench run (0.21 at tt, timed on their own).

Results
-------

Every figure below is from the model bench in the fresh-clone sign-off run of .ci/run named in the README, with the vco extracted, every other block's schematic with estimated wire loads, and the pump of five units (Charge pump design failures, the last two sections). CPU minutes are those of the whole bench run, noise and acquisition included, on the 8-core machine that made it while other benches shared it. That run came before the band switches were a source of the model, so the tables below hold six sources, and the switches' figures come from the model bench's own runs (pn_switches_dbc_hz, jitter_switches_ps and switch_line_ns).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - bandwidth_mhz
     - 1.84
     - 2.43
     - 1.50
     - 1 to 4
   * - phase_margin_deg
     - 62.0
     - 58.5
     - 60.9
     - at least 45
   * - jitter_ps (estimate from device noise)
     - 7.15
     - 6.15
     - 7.61
     - at most 15
   * - cold_start_us
     - 17.6
     - 16.5
     - 17.0
     - at most 40
   * - lol_windows
     - 1
     - 1
     - 1
     - at most 2
   * - detector_gain_ua
     - 31.4
     - 44.4
     - 27.2
     -
   * - pump_up_ua, pump_down_ua at lock
     - 24.7, 24.9
     - 28.9, 29.0
     - 23.2, 23.5
     -
   * - kvco_mhz_per_v
     - 300
     - 256
     - 310
     -
   * - lock_band, lock_vctrl_v
     - 4, 0.494
     - 6, 0.494
     - 2, 0.647
     -
   * - r_kohm, c1_pf, c2_pf
     - 19.9, 24.1, 0.561
     - 22.3, 26.5, 0.596
     - 17.7, 21.7, 0.533
     -
   * - preset_v, switch_kohm
     - 0.576, 4.36
     - 0.546, 5.74
     - 0.607, 3.48
     -
   * - reset_pulse_ps
     - 195
     - 210
     - 171
     -
   * - static_phase_error_ps
     - -3.9
     - -9.7
     - -2.9
     -
   * - mismatch_phase_error_ps, mismatch_spur_dbc (seed 4)
     - 8.0, -72.5
     - 11.7, -66.6
     - 7.7, -72.7
     -
   * - tuning_lock_error_pct
     - -0.006
     - -0.050
     - -0.031
     - 0.5
   * - tuning_coarse_error_pct
     - 2.5
     - 3.8
     - 0.7
     -
   * - blocks_cpu_min, cpu_min
     - 2.7, 7.1
     - 2.3, 6.4
     - 3.0, 7.4
     - 8 for cpu_min

The detector and pump give 1.27, 1.54 and 1.17 times their DC current near zero offset, because the up source has not settled when reset ends a short pulse (Charge pump design failures, Detector and pump gain above the DC current). The cold start is the time from reset release until every later reference-to-feedback offset stays within 100 ps, with the band search included, and the lock flag follows one exact 256-cycle window later (the model bench prints it as lock_flag_us). Loss of lock is flagged in the first 256-cycle window after the loop is opened with the oscillator 2% slow or 2% fast.

Kvco from the cubic through static points 100 to 150 mV apart is good to a few percent. At the hot crossing an earlier run gave 343 MHz/V from the cubic, where a secant of two static runs at 0.575 and 0.615 V gave 334 MHz/V.

.. list-table:: Jitter from 10 kHz to 15.6 MHz and phase noise at 1 MHz at the output (model, an estimate from device noise on the extracted vco and the schematic of every other block, reference left out)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Source
     - tt (ps)
     - slow (ps)
     - fast (ps)
     - tt at 1 MHz (dBc/Hz)
   * - ring
     - 2.89
     - 2.62
     - 3.08
     - -108.5
   * - bias, V-to-I and replica
     - 6.23
     - 5.14
     - 6.71
     - -101.6
   * - pump
     - 0.68
     - 0.63
     - 0.64
     - -121.6
   * - filter resistor
     - 1.78
     - 1.65
     - 1.68
     - -113.1
   * - divider and detector
     - 0.65
     - 1.18
     - 0.38
     - -122.5
   * - phase buffers
     - 0.08
     - 0.11
     - 0.07
     - -145.0
   * - total (jitter_ps)
     - 7.15
     - 6.15
     - 7.61
     - -100.4

The free-running ring gives -104.0, -103.8 and -104.3 dBc/Hz at 1 MHz (tt, slow, fast), inside the plan's -99 dBc/Hz. The current lines still give most of the jitter, although the vco's lines were rebuilt for it (Oscillator design failures, Current-line noise above the jitter budget): before, with single-unit line diodes and an unfiltered V-to-I mirror, they gave 20.0 ps at tt out of 20.2 ps in all. With five pump units the bandwidth is lower than with six, so more of the ring's and the lines' noise reaches the output (7.61 ps at fast against 6.73 ps with six units on the same extracted vco). The whole estimate meets the 10 ps stretch goal at every corner. doc/plots/phase_noise_tt.png draws the spectra at tt.

Crossings
---------

The bench was run once outside CI (``make crossings``) at the six crossings of the specification's ranges, with the vco extracted and the pump of five units. The figures are in the crossings reference (Crossings of the ranges, Loop gain). The bandwidth spans 1.18 MHz at ss with -40 C and 1.14 V to 3.58 MHz at ss with 125 C, 1.14 V and bcs passives, where the phase margin is lowest at 50.5 deg, and the jitter estimate, the cold start and the loss of lock hold their rows at every crossing.

With the earlier pump of seven units (35 uA at tt), C2 of 0.5 pF and the vco's schematic, the cold and hot crossings gave 1.78 MHz and 62.5 deg and 4.20 MHz and 46.4 deg, so the bandwidth row failed at the hot crossing, where the bias cell gave the pump 55.4 uA and the detector and pump turned it into 70.9 uA-equivalent near lock. The model, run on the measured parameters with the charge curve scaled, gave two mends: an up source that settles inside the reset pulse (1.45 to 3.33 MHz, at least 52.8 deg over the five runs) and six source and sink units in place of seven (1.54 to 3.64 MHz, at least 50.6 deg). The second was built, together with the smaller C2 that the vco's new V-to-I made necessary. With the vco extracted, six units then gave 4.17 MHz at ss with 125 C, 1.14 V and bcs passives, and the pump was cut to five (Charge pump design failures, Loop gain over the bandwidth row with bcs passives at ss and 125 C).
