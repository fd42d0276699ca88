Loop model
==========

The model describes the loop in the phase domain with parameters measured on the blocks at the corner being judged. The bench ``model`` (``python3 -m teamclock.model``) runs short ngspice decks on the schematic netlist that signoff supplies, keeps the results as one parameter record (``parameters.json`` in the run folder), and computes the bandwidth and phase margin rows from it. The noise estimate and the time-stepped acquisition model read the same record, so every model figure of a corner rests on that corner's own block runs. Nothing is carried from one run to the next.

Measured parameters
-------------------

Each block is simulated with the real neighbours that it has in the pll: the pump and the buffer take their currents from the bias cell, the buffer holds the pump's dump node, the oscillator drives the spine and sampler pi on every phase and a div2 on its tap, and clocks come from a 50 Ohm source with 100 ps edges through a kit inverter (sg13g2_inv_2).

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
     - One transient a band in which vctrl rises from 0 V to vdd and falls back in six cycles each way, then static runs in the band that the search keeps
     - See below
   * - Pump currents
     - DC sweep of the output from 0 V to vdd in 61 points, with up on in one copy and down on in another
     - Up current into the output and down current out of it
   * - Charge per cycle
     - Transient of the detector and pump with the output held at the lock voltage, 35 offsets from -30 ns to +30 ns in rising order, each after one settling cycle
     - Net charge into the held output over each kept cycle (two within 200 ps of zero, one beyond), against the offset measured at the detector inputs
   * - Reset pulse
     - Same run
     - Time for which up and dn are both high, mean over the cycles within 30 ps of zero offset
   * - Pump mismatch
     - DC runs of one pump with up on and then down on, for seeds 1 to 5 of the kit's mismatch libraries
     - Up and down currents at the lock voltage for each seed

Every deck uses trap integration. Frequency runs take at least 50 steps a cycle. The charge run uses trtol=1, because the default step crossed a 30 ps detector edge in one step and left the charge near zero offset scattered by more than 1 fC.

Tuning curves
~~~~~~~~~~~~~

The bias lines of the ring follow vctrl with a lag of a few ns, so a frequency read against vctrl during a ramp lies below the static curve on the way up and above it on the way down. Each band is therefore ramped up and down, and vctrl is passed through a first-order lag whose time constant (0 to 10 ns in 0.25 ns steps) is chosen to make the two branches agree. Every period of every phase gives a point, and a straight-line fit over 50 mV either side of each node (widened up to 0.3 V where the points thin out at the ends) gives the curve on a 25 mV grid from 0 V to vdd. The error of the coarse curve of the kept band against its static points inside the control window is printed as tuning_coarse_error_pct. It is 2.7 to 8.5% at the three corners and 15.6% at the cold crossing, and the coarse curves of the other bands carry errors of that order.

The search's band is then decided by static runs at the measured preset voltage in the band that the coarse curves give and in its neighbour on the other side of 500 MHz. The kept band is measured again by static runs at 0, 0.35, 0.45, 0.7 and 0.8 V, vdd and the preset. Inside the control window its curve is a monotone cubic through the static points there. Outside the window the coarse curve keeps its shape, times a correction that is exact at each static point and linear in vctrl between them, so the knees near 0.2 V and 1.0 V come from the ramp. Both neighbours of the kept band, the bands that a retry can move to, are scaled through their own static points at the preset. A static run at the lock voltage must then agree with the curve within 0.5%, or the bench fails.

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

where C2 holds every capacitance on vctrl. The detector gain Kd in A/rad is the charge per radian of reference phase times the reference frequency. With the charge per unit of time offset q' (the least-squares slope of the charge curve within 30 ps of zero, in A), the charge per radian is q' / (2 pi f_ref), so Kd = q' / (2 pi). The bench prints q' as detector_gain_ua.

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

Conventions
-----------

An offset is t_fb - t_ref at the detector inputs, positive when the feedback lags. Charge is positive into vctrl, which raises the frequency. Pump currents are magnitudes, the up source into the output and the down sink out of it. The charge curve is taken at the lock voltage and scaled by the pump's current at any other voltage, the up side for a lagging feedback and the down side for a leading one, so that it falls to nothing where the pump runs out of headroom.

Static phase error and spur from mismatch
-----------------------------------------

As information the bench takes the seed whose up and down currents differ most and shifts the charge curve by the change of each current over the time that it flows (the reset pulse, plus the offset for the leading side). The static phase error is the offset where that curve crosses zero. The spur comes from the fundamental of the up and down current pulses at that offset, through the pump's closed-loop transfer, as a peak phase deviation beta and a sideband of 20 log10(beta / 2). It leaves out the current's shape within a pulse.

Results
-------

Every figure below is from the model with parameters measured on the schematic, in one run of ``signoff sim signoff/teamclock.toml model`` at each corner. CPU minutes are those of the whole bench run, noise and acquisition included, on the 8-core machine that made it while other runs shared it.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - bandwidth_mhz
     - 2.82
     - 3.73
     - 2.38
     - 1 to 4
   * - phase_margin_deg
     - 55.9
     - 46.7
     - 58.7
     - at least 45
   * - detector_gain_ua
     - 45.1
     - 62.3
     - 37.5
     -
   * - pump_up_ua, pump_down_ua at lock
     - 34.6, 34.9
     - 40.4, 40.7
     - 32.5, 32.8
     -
   * - kvco_mhz_per_v
     - 329
     - 290
     - 368
     -
   * - lock_band, lock_vctrl_v
     - 7, 0.580
     - 10, 0.529
     - 5, 0.592
     -
   * - r_kohm, c1_pf, c2_pf
     - 19.9, 24.1, 0.574
     - 22.3, 26.5, 0.624
     - 17.7, 21.7, 0.524
     -
   * - preset_v, switch_kohm
     - 0.576, 4.36
     - 0.546, 5.74
     - 0.607, 3.48
     -
   * - reset_pulse_ps
     - 195
     - 210
     - 170
     -
   * - static_phase_error_ps
     - -4.8
     - -10.9
     - -3.3
     -
   * - mismatch_phase_error_ps, mismatch_spur_dbc (seed 4)
     - 9.3, -68.9
     - 13.4, -62.1
     - 9.6, -68.9
     -
   * - tuning_lock_error_pct
     - 0.015
     - 0.022
     - -0.026
     - 0.5
   * - tuning_coarse_error_pct
     - 4.2
     - 8.5
     - 2.7
     -
   * - blocks_cpu_min, cpu_min
     - 4.2, 6.3
     - 4.0, 6.2
     - 5.0, 7.9
     - 8 for cpu_min

The detector and pump give 1.30, 1.54 and 1.15 times their DC current near zero offset, because the up source has not settled when reset ends a short pulse (Charge pump design failures, Detector and pump gain above the DC current). The phase margin at slow is 1.7 deg above its row with that gain.

Kvco from the cubic through static points 100 to 150 mV apart is good to a few percent. At the hot crossing it gives 343 MHz/V, where a secant of two static runs at 0.575 and 0.615 V gives 334 MHz/V.

Crossings
---------

The bench was run once outside CI at the two crossings of the specification's ranges that bound the loop gain, with ``--corner slow --at temp=-40`` (ss, -40 C, 1.14 V) and ``--corner fast --at temp=125 --at vdd=1.14`` (ff, 125 C, 1.14 V).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss, -40 C, 1.14 V
     - ff, 125 C, 1.14 V
   * - bandwidth_mhz
     - 1.78
     - 4.20
   * - phase_margin_deg
     - 62.5
     - 46.4
   * - detector_gain_ua
     - 28.9
     - 70.9
   * - pump_up_ua at lock
     - 23.3
     - 55.4
   * - kvco_mhz_per_v
     - 293
     - 343
   * - lock_band, lock_vctrl_v
     - 10, 0.556
     - 5, 0.595
   * - r_kohm, c1_pf, c2_pf
     - 21.6, 26.5, 0.621
     - 18.2, 21.7, 0.528
   * - tuning_coarse_error_pct
     - 15.6
     - 3.8
   * - cpu_min
     - 4.2 (block runs only)
     - 6.5

Both rows hold at the cold crossing. That run then stopped in the noise estimate, which reported that the period after its step does not settle, so it gives no jitter, cold start or loss-of-lock figure. At the hot crossing the bandwidth row fails (4.20 MHz against at most 4 MHz), because the bias cell gives the pump 55.4 uA there and the detector and pump turn it into 70.9 uA-equivalent near lock. The phase margin holds with 1.4 deg to spare. The pump is not changed yet. The model, run on the measured parameters of each of the five runs with the charge curve scaled, gives two mends:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Mend
     - Bandwidth over the five runs
     - Lowest phase margin
   * - Up source that settles inside the reset pulse (gain equal to the DC current)
     - 1.45 to 3.33 MHz
     - 52.8 deg
   * - Six source and sink units in place of seven (M13, M14, M19, M20 at m=6, about 30 uA at tt)
     - 1.54 to 3.64 MHz
     - 50.6 deg

The second assumes that the charge curve scales with the unit count, overshoot included. Five units would also hold (1.29 to 3.06 MHz, at least 54.7 deg) but take the cold crossing closer to the 1 MHz row.
