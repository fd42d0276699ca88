teamclock datasheet
===================

What it is
----------

teamclock is an integer-N charge-pump PLL on IHP SG13G2 (1.2 V core, sg13_lv devices) for the receive clock of a four-lane serial link. It multiplies a 31.25 MHz reference by 16 and drives ten phases of 500 MHz, 200 ps apart, onto a spine to the lanes' samplers. A five-stage current-starved ring with a 4-bit band bank is tuned coarsely by the band code and finely by the filter voltage; a constant-gm cell biases the ring, the pump and the pump's dump buffer; the divider and the phase-frequency detector are TSPC flip-flops; a passive second-order filter of the kit's rppd and cap_cmim, with a switch that presets it, closes the loop. A control block, pll_ctrl, starts the loop, searches the band, reports lock and loss of lock and runs a frequency self-test.

Block diagram
-------------

::

             +-------+  up/upb   +------+  out   +-----+ vctrl +---------------------+ ph0..ph9
   ref ----->|  pfd  |---------->|  cp  |------->| lpf |------>|        vco          |----------> spine, 4 lanes
        +--->| TSPC  |  dn/dnb   |      |<--+    +-----+   |   | V-to-I, 5-stage ring |
        |    +-------+           +------+   |dump ^        |   | 16-band bank, ten    |
        |                           ^  en   +-ugb-+--------+   | phase buffers, taps  |
        | fb  +-------------------------------------------+    +---------------------+
        +-----| divider: 4 x div2 (TSPC)  <---------------|--------------- tap
              +-------------------------------------------+
   bias (constant-gm): currents to vco, cp, ugb      pll_ctrl: band[3:0] cp_en preset bias_en <- ref, fb

Pins
----

The analog top cell ``pll`` (spice/pll.spice):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.2 V (1.14 to 1.26 V), 0 V
     - Supply of every analog block
   * - ref
     - in
     - CMOS, rail to rail
     - 31.25 MHz reference, straight into the detector's clock input; the benches drive it from 50 Ohm through a kit inverter
   * - ph0 .. ph9
     - out
     - CMOS, rail to rail
     - The ten phases, 200 ps apart at 500 MHz, each driving the spine (about 126 fF and 190 Ohm) and 50 fF of sampler
   * - fb
     - out
     - CMOS
     - Divided oscillator (the tap divided by 16), 31.25 MHz in lock, to pll_ctrl and back into the detector
   * - band3 .. band0
     - in
     - CMOS
     - Band code from pll_ctrl, band3 the most significant bit
   * - cp_en
     - in
     - CMOS, high enables
     - Pump enable from pll_ctrl
   * - preset
     - in
     - CMOS, high presets
     - Drives vctrl to the filter's preset divider (0.48 of vdd)
   * - bias_en
     - in
     - CMOS, high enables
     - Bias cell and rail monitor enable
   * - low, high
     - out
     - CMOS
     - Rail monitor, low asserted while vctrl is below about 0.30 V and high while it is above about 0.87 V at tt (about 10 mV of hysteresis each), both thresholds moving with vdd and temperature; both deasserted inside the control window of 0.35 to 0.80 V at tt, slow and fast, also at 3 sigma of device mismatch (row vmon_margin), but at 3 sigma high reaches inside the window's top at ff, bcs, 1.14 V and -40 C, and low inside its bottom at ss, wcs, 1.26 V and 125 C

The control block ``pll_ctrl`` (rtl/pll_ctrl.sv), on the kit's standard cells:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Function
   * - clk_ref
     - in
     - 1
     - Reference clock, 31.25 MHz; every register but the fb counter runs on it
   * - rst_n
     - in
     - 1
     - Reset, asserted low asynchronously and released through a synchroniser in each domain
   * - fb
     - in
     - 1
     - Divided oscillator, counted in its own domain (timed at 100 MHz)
   * - low, high
     - in
     - 1 each
     - From the pins of the same names on ``pll``, asynchronous, each through two flip-flops
   * - bias_en, preset, cp_en
     - out
     - 1 each
     - To the pins of the same names on ``pll``
   * - band
     - out
     - 4
     - Band code
   * - lock, lol
     - out
     - 1 each
     - High in LOCKED, high in LOST
   * - reg_addr, reg_wdata, reg_we
     - in
     - 3, 16, 1
     - Register port, written on clk_ref with reg_we high for one cycle
   * - reg_rdata
     - out
     - 16
     - Read data of reg_addr

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0
     - CTRL
     - rw
     - 0x0001
     - [0] enable (clearing it returns to OFF), [1] band override, [7:4] override band, [8] self-test start (write 1; reads 1 until the self-test window completes)
   * - 1
     - WINDOW
     - rw
     - 5
     - [3:0] self-test window k of 2^k reference cycles, held to 5 to 10 when written; a write restarts the monitor's window
   * - 2
     - LIMIT_LO
     - rw
     - 31
     - [11:0] lowest passing self-test count
   * - 3
     - LIMIT_HI
     - rw
     - 33
     - [11:0] highest passing self-test count
   * - 4
     - STATUS
     - ro
     - 0
     - [2:0] state (OFF 0, BIAS 1, PRESET 2, SEARCH 3, LOCKING 4, LOCKED 5, LOST 6, FAIL 7), [6:3] band, [7] lock, [8] loss of lock seen (cleared by a write of CTRL), [9] fail, [10] self-test done, [11] self-test pass, [12] low, [13] high, [14] low seen, [15] high seen (both cleared by a write of CTRL)
   * - 5
     - COUNT
     - ro
     - 0
     - [11:0] count of the last self-test window

Modes and start-up
------------------

.. list-table::
   :header-rows: 1

   * - State
     - Outputs
     - Lasts
   * - OFF
     - all low
     - while CTRL.enable is 0
   * - BIAS
     - bias_en, preset
     - 32 reference cycles (1.0 us)
   * - PRESET
     - bias_en, preset
     - until 3 us after the start, with the pump off
   * - SEARCH
     - bias_en, preset, band
     - a binary search from the top band bit, each step 16 cycles of settling and a 64-cycle count of fb; the highest band whose count is below 64 and the next one up are compared and the count nearer 64 kept (about 13 us)
   * - LOCKING
     - bias_en, cp_en, band
     - until the last 256 cycles count exactly 256 with low and high deasserted throughout, checked at every 32-cycle boundary; low or high asserted for a whole window after the first four windows moves the band once (high up, low down), and so does a backstop after sixteen windows without lock (by the sign of the last 256-cycle count); the filter is then preset again for 80 cycles. A second retry, a band beyond 0 to 15, or any timeout with the band override set ends in FAIL
   * - LOCKED
     - bias_en, cp_en, band, lock
     - until a 256-cycle count is 2 or more off, or low or high is asserted for a whole 32-cycle window (LOST)
   * - LOST
     - bias_en, cp_en, band, lol
     - until the last 256 cycles count exactly 256 with low and high deasserted throughout (LOCKED); low or high asserted for a whole window moves the band once towards that rail's side, and so does a backstop after sixteen windows (by the sign of the last 256-cycle count), after which the filter is preset again for 80 cycles and LOCKING is re-entered. A second step before a lock has been held for a whole 256-cycle window, a band beyond 0 to 15, a backstop count of exactly 256, or either event with the band override set ends in FAIL
   * - FAIL
     - bias_en, band, STATUS.fail
     - until CTRL.enable is cleared and set again

The fb count is sampled on the reference's falling edge, half a period from the fb edges of a locked loop, so a locked loop counts exactly 256 in every window. LOCKING's retries and LOST's steps are counted together, so a band that runs out of the control window as the die warms, or as vdd moves across its range after the search (Supply), is left for the next one, and a ring that can hold no band ends in FAIL. A ring that tops out within about 100 ppm of the target can count exactly 256 for a whole window before its vctrl reaches a rail monitor threshold, so the lock flag can be asserted for a few microseconds and then drop through LOST, which steps the band (figure flag_to_lost_us of the logic bench's case ring_short_0p01pct_band7, pll_ctrl's RTL in Icarus around the phase-domain model). Lock is flagged at the first 32-cycle boundary after one exact 256-cycle window, about 8 us after the phase has settled within 100 ps. The model bench's cold_start row gives the settling time at tt, slow and fast, and its figure lock_flag_us and the logic bench's cold_start case give the flag's time (pll_ctrl's RTL in Icarus around the phase-domain model). A start whose band must be retried once adds about 8 us. The ring at the search's first band is settled at the end of BIAS (row search_settling), because the vco's fixed-share filter is bypassed while preset is asserted.

Supply
------

The ring runs from the analog vdd, and its frequency moves with that supply, both in its own stages and through the bias cell that sets its current. The loop removes the resulting frequency error at offsets below its bandwidth while vctrl stays inside the control window, but supply noise above the bandwidth reaches the phases as jitter. The tuning bench prints this pushing as pushing_mhz_per_v at every corner, at the band nearest 500 MHz with vctrl held at mid-window, from two runs with vdd 10 mV below and 10 mV above its value and every cell on that supply (extracted vco, schematic bias cell and loads). The model bench measures the pushing again at its own lock point (its own pushing_mhz_per_v) and prints supply_jitter_ps_per_mv, the output jitter from 10 kHz to 15.6 MHz for each mV rms of white noise at vdd spread from 10 kHz to 100 MHz. That figure is an estimate from the simulated pushing through the model's loop, and it scales with the noise's rms over the same band. The supply's noise is outside the IP and is kept out of the jitter row, which holds the IP's own noise.

The band that the search keeps holds 500 MHz only while vdd stays near the value at which it was found, because the ring's pushing is about as large as its tuning gain, and the specification sets no hold across a supply move. A move across the whole supply range after the search can lose lock. At slow, with the band found at 1.14 V and vdd then raised to 1.26 V, 500 MHz needs vctrl below the low threshold, so the loop cannot hold lock in that band. At fast, with the band found at 1.26 V and vdd then lowered to 1.14 V, 500 MHz needs vctrl above the control window and close to the high threshold, so high asserts where device mismatch puts that threshold lower. In either case a rail monitor output asserted for a whole window takes the loop from LOCKED to LOST, which steps the band and re-locks in the next one (Modes and start-up), so lock is lost for that time.

The regulator reg, which is to make the regulated rail vreg for the ring, its bank and the V-to-I, is built and judged on its own bench; the ring still runs from vdd in the pll, and the bias cell's regulator leg is tied off there. reg is a PMOS pass device whose gate follows vdd through a diode that it mirrors, an error amplifier biased from the bias cell's ib_reg leg, a reference from a filtered divider of vdd, so that vreg sits at 0.875 of vdd at DC, and cap_cmim decoupling on vreg. The regulator bench (cells bias and reg, the ring's load as a current with its own capacitance, vdd through 1 Ohm and 1 nH) prints vreg, the dropout and headroom at 1.14 V with the ring's largest current, the rejection of vdd at 1, 4 and 15.6 MHz, the loop's phase margin, the recovery after a band step, the settling from en and the quiescent current, held by the project's regulator rows at tt, slow and fast.

.. image:: plots/rejection.png

vreg over vdd at the lock band's current at tt, slow and fast, from the regulator bench's .ac runs (schematic, ``make regulator CORNER=tt,slow,fast`` and then ``make plots PLOTS=rejection``).

Results
-------

The table below is generated from the report of the last ``signoff run signoff/teamclock.toml`` by ``make datasheet``. The run that made it is the fresh-clone run of .ci/run on 0fdee56, 43.0 minutes of wall time and 238.0 CPU minutes on an 8-core AMD EPYC at 2.45 GHz. The project's own rows are not in the table: temperature_hold and the regulator's rejection, headroom and quiescent current are open (signoff/pending), and the window monitor's rows and the regulator's other rows are met. Its bench figures come from the extracted vco, div2 and pfd with every other block's schematic and estimated wire loads, except the model rows (the phase-domain model on that corner's block runs), the logic rows (RTL in Icarus) and the flow rows (the routed logic, from the flow's own reports).

.. include:: datasheet_results.rst

The routed control logic (``make flow``, the kit's stock OpenROAD flow, flow/) is described by the flow bench's figures in the same report: cells, area_um2 and die_area_um2 of the standard cells, and power_tt_mw at the typical library corner (1.2 V, 25 C) with OpenSTA's default activity.

Tuning curves
-------------

.. image:: plots/tuning_tt.png

Every band at the window's ends and across it at tt, from the tuning bench's runs of the loaded schematic (doc/plots/README). The extracted vco runs at 0.89 to 0.94 of the bare schematic and 1.34 to 1.43 times the loaded one (doc/layout.rst, Speed ratio).

Lock transient
--------------

.. image:: plots/lock_tt.png

The 3 us transistor run of ``make loop`` at tt on the extracted vco, div2 and pfd with every other leaf's schematic and estimated wire loads, with the 2 ns reference step (doc/failures/loop.rst, The 3 us run).

Static phase error
------------------

The row phase_error holds the mean fb - ref offset over the last microsecond of the loop bench's 40-cycle transistor run. That run starts in lock with the reference 100 ps ahead, and its offset is still moving when it ends, so the row holds the unsettled tail of that response, not the loop's settled offset. The settled offset comes from runs that have settled:

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Settled fb - ref
   * - 3 us transistor run of ``make loop`` at tt (the loop's design failures, The 3 us run)
     - every block on transistors, extracted vco, div2 and pfd, the other leaves' schematics with estimated wire loads
     - -50.0 ps, moving 0.07 ps a cycle
   * - settling runs of the loop bench at tt, slow and fast (figures settling_static_offset_ps and settling_static_slope_ps)
     - fitted oscillator and first three divider stages, every other block on transistors
     - -46.1, -85.1 and -22.4 ps, moving 0.09, 0.25 and -0.07 ps a cycle (fresh-clone run of .ci/run on 0fdee56, extracted vco, div2 and pfd)
   * - model (figure static_phase_error_ps)
     - charge curve of the detector and pump with the loop's inputs
     - -49.8, -76.9 and -26.8 ps (same run)

fb leads the reference because the divider's last div2 gives fb a slower edge than the reference's kit inverter gives the reference, and the detector fires later after the 50% crossing of the slower edge (Static phase error of the model, in the loop's design failures).

Phase noise by source
---------------------

.. image:: plots/phase_noise_tt.png

The output phase noise of each source at tt, an estimate from simulated sensitivities and device noise (the model bench's noise.json), with the vco extracted and every other block's schematic. The reference's own noise is outside the IP.

Layout
------

.. image:: plots/layout_vco.png

The drawn vco (layout/vco.py), 713.7 x 187.5 um, with its five identical columns, the channel of metal-4 tracks and the ten outputs on metal 5 at the top edge.

.. image:: plots/layout_div2.png

The drawn divide-by-two stage (layout/div2.py), 6.53 x 6.73 um, of which the divider holds four instances.

.. image:: plots/layout_pfd.png

The drawn detector (layout/pfd.py), 81.8 x 21.9 um, its two flip-flops mirrored about the reset NAND and delay.

Each drawn cell is DRC clean in the kit's deck, LVS matched and simulated extracted in every bench that holds it, and signed off alone by its own configuration (signoff/vco.toml, div2.toml and pfd.toml, doc/layout.rst).

Not covered
-----------

- The vco, div2 and pfd are drawn. Every other analog block is simulated from its schematic with estimated wire loads, and the top cell is a netlist, not a layout.
- The routed pll_ctrl is checked by the flow's own reports (routing DRC, antennas, open nets, slack at the slow and fast library corners with a 5% derate); the flow's LVS is not run, because it fails as installed.
- The plot of tuning curves is that of the schematic with its estimated wire loads, while the rows above are those of the extracted vco.
- The jitter and phase noise are estimates from simulated sensitivities and device noise, not measurements of a noisy transient, and leave out the reference's noise. The supply's noise is given apart, per mV rms of white noise at vdd (Supply).
- A pump whose up side has twelve units against five in the sink keeps the bandwidth inside its row, so the planted fault that draws it is not caught by the linear bench (signoff/pending). On a patched copy the transistor loop's phase_error reads 301.0 ps at tt and 325.6 ps at slow, over the row's 200 ps, and the fault entry aimed at that row runs in release runs only. In the one release run made so far it ran out of time before its fast run ended.
- The closed loop on transistors was run at tt, slow and fast only. At the six crossings of the ranges each block's shortest run and the model were run once, outside CI (doc/crossings.rst).
- Antenna and density rules of the vco's DRC are not run; ESD, pads and the supply network are outside the IP.
