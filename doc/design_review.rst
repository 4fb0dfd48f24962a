Design review
=============

The plan was reviewed against the specification before any circuit was drawn. Each finding below gives the failing case, its severity, the fix taken and the test or run that covers it. Figures are from the schematic (leaf cells from xschem, levels above in SPICE), from ``signoff run signoff/khaviq.toml`` unless a row names another run. Rows marked *open* stay on the pending list, ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss_cold, gbus sat below the OTA's output floor with Ms at W/L = 1/8, so the loop saturated and the units starved.
     - critical
     - Ms at W/L = 16/1 in weak inversion, I·R = 0.1 V, pair at W/L = 8/2, tail at low overdrive from its own bias diode.
     - ``fullscale`` prints each margin and ``headroom_mv`` at every corner, held to 100 mV by the row ``headroom``. Smallest margin: 135 mV (Ms, ss_cold). The crossings with the resistor factor are *open*.
   * - R2
     - At release the off units return their extra gate charge, gbus dips and iout overshoots, and ready rose before iout was within 1 LSB.
     - major
     - HOLD = 40 and SETTLE = 17 clock cycles, set from ss_cold with 25% margin. Switch drivers with long pull-downs slow the turn-on.
     - ``dac`` prints ``gbus_dip_mv``, ``release_peak_pct``, ``settle_after_release_us`` and ``ready_error_lsb``. The row ``ready_settled`` fails any corner where iout leaves 1 LSB of its final value after ready. The HOLD sweep at ss_cold is *open*.
   * - R3
     - A break at gbus removes the gbus capacitance from the OTA output, so the margin would describe another loop.
     - major
     - ``loop`` breaks between rep and the OTA's in+ gate, with that gate's capacitance (from the operating point) copied onto rep.
     - ``loop`` at every corner. The cross-check against double injection at tt is recorded in `Loop cross-check`_.
   * - R4
     - Crossover and poles budgeted with two thirds of C_ox·W·L per unit and the wrong gm/I.
     - major
     - Crossover measured at codes 0 and 255 with the driver load.
     - ``loop`` prints ``crossover_khz`` and ``pm_deg`` at both codes. Code 0 crosses over at 152 kHz at ss_cold, below the 250 kHz budget (*open*, see the note on loop crossover). Phase margin is at least 75 degrees.
   * - R5
     - gm·R ≥ 1 gives σ(I)/I of 2 to 3%.
     - major
     - Unit sized from the full matching expression: 16 µm² of gate, I·R = 0.1 V.
     - ``unitmatch``, 30 samples at tt: σ(I)/I = 1.01% (stretch row ``unit_sigma``). ``linearity`` on the worst of 30 samples: DNL 0.32 LSB, INL 0.19 LSB.
   * - R6
     - Measuring each bit alone puts the lower bits at a lower V(iout), which adds systematic DNL.
     - major
     - Msw (W/L = 1/8) works as a cascode, with 200 mV or more of V_DS above saturation at every corner.
     - Nominal-sample ``linearity`` at tt (``signoff sim signoff/khaviq.toml linearity --corner tt --samples 0``): DNL 0.004 LSB. The sweep of one unit over V(iout) from 0.35 to 0.9 V is *open*.
   * - R7
     - ngspice ignores the temperature coefficient of res_xhigh_po.
     - major
     - Margins must hold with R scaled by 1.12 at −20 °C and 0.87 at 85 °C.
     - The crossing runs on a netlist with scaled resistor lengths are *open*.
   * - R8
     - A bench that draws iref from vdda counts it in ipd and iq.
     - major
     - iref comes from its own bench source with 100 MΩ in parallel, and stays on in power-down.
     - ``powerdown``: iref stepped from 1 µA to 0 moves the core's current by 0.021 nA at ff_hot (row ``ipd_iref``, under 1 nA).
   * - R9
     - The pull-up was driven through an inverter, so it conducted while the loop ran.
     - minor
     - The pull-up's gate is en itself, so it conducts only while en is low.
     - ``powerdown``: gbus is within 0.5 µV of vdda with en low (row ``pd_gbus``), and the pull-up leaks 15 fA at ff_hot with en high (row ``pullup_leak``).
   * - R10
     - IR drop in the vdda strap is absent from capacitance-only extraction.
     - minor
     - At most 10 Ω from the pin to any unit, from drawn widths.
     - *Open* until the array is drawn.
   * - R11
     - The crossing list had ff cold at 1.62 V in place of ff hot at 1.62 V.
     - minor
     - The crossings are tt at 1.62 V, ff at 85 °C and 1.62 V, ss at 85 °C, ff at −20 °C and 1.62 V, and each corner with high and low resistance, all with the resistor factor.
     - *Open*, with the crossing runs.
   * - C1
     - ready rises before iout has settled, and a first-crossing wake-up figure stops on the overshoot.
     - major
     - ``wakeup_us`` is the last entry of iout into its final ±1 LSB band. The row ``ready_settled`` holds iout within 1 LSB from ready on.
     - ``dac`` at every corner. Unit tests in ``tests/test_figures.py`` use an overshooting waveform where the first crossing gives the wrong answer.
   * - C2
     - In power-down with iref flowing, the OTA bias branch that copies Dref keeps drawing from vdda.
     - major
     - en also opens the bias branch (xmb0 in series with the copy of Dref), and ipd is measured with 1 µA of iref flowing.
     - ``dac``: ipd = 1.6 nA at ff_hot with iref on. ``powerdown`` prints the core's own power-down current.

Loop cross-check
----------------

The ``loop`` bench breaks the loop with an inductor and a capacitor at the OTA's in+ gate and copies that gate's capacitance onto rep. ``benches/loop_crosscheck.sp`` measures the same loop by Middlebrook's double injection at the same point, which needs no copy of the load. Both were run once at tt on the schematic (``signoff sim signoff/khaviq.toml loop`` and ``... loop_crosscheck``, each with ``--corner tt --samples 0``):

.. list-table::
   :header-rows: 1

   * - Code
     - Method
     - Crossover (kHz)
     - Phase margin (deg)
   * - 0
     - L-C break, gate load copied
     - 194.9
     - 88.2
   * - 0
     - Double injection
     - 195.0
     - 88.4
   * - 255
     - L-C break, gate load copied
     - 440.0
     - 76.8
   * - 255
     - Double injection
     - 440.3
     - 77.2

The two methods agree within 0.5 degrees, inside the 3 degrees that the review asks. The iref step that would show the overshoot predicted by the margin has not been run yet.
