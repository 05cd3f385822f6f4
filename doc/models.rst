Loop models
===========

The real-number SystemVerilog models in ``model/`` stand in for the analog part of nqc_top, one block a file, so that the control logic can be simulated around the loop in Icarus (``iverilog -g2012``). They are event-driven. Between two events the pump current is constant, so the loop filter's voltages have an exact closed form, and the VCO and divider phases are exact integrals of it. Each block passes this closed form on as a segment,

.. math::

   y(s) = y_0 + a_1 s + a_2 s^2 + a_3 (1 - e^{-s/\tau}),

where :math:`s` is the time since the segment started. vctrl, the VCO phase and the ck_i phase are all of this form, so the feedback edges, the window crossings and the rail hits are solved from it (Newton steps inside a bisection bracket) and not found by time stepping. The feedback edges are exact to about 1 fs, and a 30 us calibration with nqc_control takes about 2 s of CPU in Icarus 13. The functions on segments are in ``nqc_segment.sv``.

Every block checks itself with immediate assertions: codes and controls known, vctrl inside the VCO's tuning range while the VCO runs, vctrl never at a rail while the pump runs with a live feedback clock, each divider inside its locking range, and no unknown output. An assertion reports through ``$error``, once for each excursion (the pump's once for each run of the pump), so a bench that treats any ``ERROR`` line as a failure catches it.

Files
-----

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - File
     - Contents
   * - ``nqc_loop_model.sv``
     - ``nqc_loop_model``, the blocks connected as in nqc_top, with the parameters below and hold and fb_rst retimed on ref
   * - ``nqc_pfd_model.sv``
     - tri-state PFD with its reset pulse
   * - ``nqc_charge_pump_model.sv``
     - pump with unequal up and down currents into R, C1 and C2, hold preset and rails
   * - ``nqc_vco_model.sv``
     - band curve and gain, phase integration
   * - ``nqc_divider_pair_model.sv``
     - the two injection-locked dividers and their I-to-Q spacing
   * - ``nqc_feedback_divider_model.sv``
     - divide-by-16 from ck_i with its delay
   * - ``nqc_prescaler_model.sv``
     - divide-by-4, for fb4 and clk
   * - ``nqc_vctrl_window_model.sv``
     - window comparators with hysteresis and ``wide``
   * - ``nqc_quadrature_detector_model.sv``
     - averaged spacing error, chopped comparator clocked by ref, order
   * - ``nqc_segment.sv``
     - value, slope and crossings of a segment
   * - ``nqc_loop.py``
     - linear loop analysis in Python
   * - ``agreement.py``
     - the phase-step comparison with the transistors

Ports
-----

The ports of ``nqc_loop_model`` are those of nqc_top (doc/datasheet.md, "Pins of nqc_top") without the supplies and the clock outputs. ``ref`` is a reserved word in SystemVerilog, so the port is the escaped identifier ``\ref`` and is connected as ``.\ref (clock)``.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Port
     - Direction
     - Function
   * - ``\ref``
     - input
     - 125 MHz reference
   * - en, hold, chop, iq_swap, wide
     - input
     - as on nqc_top
   * - fb_rst
     - input
     - holds the feedback divider in reset, active high
   * - band[3:0]
     - input
     - VCO band, a higher code is lower in frequency
   * - trim_i[9:0], trim_q[9:0]
     - input
     - coarse code in bits 9 to 6 (shared with band), fine code in bits 5 to 0 with 32 at the centre
   * - fb, fb4, clk
     - output
     - feedback clock, fb / 4 and ref / 4
   * - vc_low, vc_high
     - output
     - window comparators
   * - qerr, order
     - output
     - quadrature decision and I/Q order
   * - vctrl
     - output, real
     - loop filter voltage, refreshed at every segment and every 8 ns

Blocks
------

Release retimer
   hold and fb_rst reach the pump and the feedback divider retime_delay after the rising edge of ref that follows their change, as nqc_release_retimer passes them on. While en is low the retimer holds hold set and fb_rst clear whatever ref does, and after en rises it keeps that state until the next rising edge of ref. Its state at time 0 is hold_start and fb_rst_start, which a bench that starts with en high sets to the levels its deck pins on the retimer's latches. The defaults are the state with en low.

   The model bench measures retime_delay on nqc_release_retimer with the pump's hold input and the feedback divider's rst input as its loads (deck model_retimer), as 137.7 ps at tt, 174.1 ps at ss and 109.9 ps at ff (``signoff sim signoff/nilquadclock.toml model --corner C --out build/runs/model_C``, schematic retimer). The logic bench's corner sets take these values, and its range table allows 80 to 400 ps.

PFD
   up is set by the rising edge of ref and dn by the rising edge of fb, and both are cleared pfd_reset after both are high. With en low both stay low.

Charge pump and filter
   The current into vctrl is icp_up while up is high, minus icp_dn while dn is high. With C2 from vctrl to vss and R in series with C1, the mean voltage :math:`v_m = (C_1 v_1 + C_2 v_2)/(C_1 + C_2)` rises at :math:`I/(C_1 + C_2)`, and the difference :math:`d = v_2 - v_1` relaxes towards :math:`I R C_1/(C_1 + C_2)` with :math:`\tau = R C_1 C_2/(C_1 + C_2)`. vctrl is :math:`v_2 = v_m + d\,C_1/(C_1+C_2)` and the C1 node is :math:`v_1 = v_m - d\,C_2/(C_1+C_2)`. hold sets both nodes to vdd/2 at once and turns the pump off, and en low turns the pump off. vctrl stops at 0 and vdd while the current pushes it outwards, and C1 then charges towards the rail with :math:`R C_1`. Reaching a rail while the pump runs and the VCO runs is an assertion error, since a closed loop never takes vctrl there. The highest and lowest vctrl since the task ``watch()`` are kept in ``vctrl_highest`` and ``vctrl_lowest``, including the turning points inside each segment. The task ``preset(vctrl, vc1)`` loads both nodes. The switches also inject a net charge at every comparison, which the PFD deck measures with ref and fb aligned (pump_offset_charge, negative for a net down charge). It is added onto C2 as both pulses end, so the loop settles where the pump's own charge cancels it, at a static error of :math:`-q/I_{cp}` (feedback lagging for a negative charge).

VCO
   :math:`f = f_{band8} - \Delta f_{band} (band - 8) + \min(\max(K_{vco} (v_{ctrl} - v_0), f_{low}), f_{high})`, in Hz, where :math:`f_{low}` and :math:`f_{high}` (vco_tune_low and vco_tune_high) are the frequencies of the varactor's two ends against the frequency at :math:`v_0`. The gain term stops where the line reaches them, at :math:`v_0 + f_{low}/K_{vco}` and :math:`v_0 + f_{high}/K_{vco}`, and those crossings are solved inside each vctrl segment. vctrl beyond either point while the VCO runs is an assertion error. The phase in VCO cycles is the integral of f. With en low or fb_dead set the phase stops.

Divider pair
   Each divider's free-running frequency is :math:`f_{free} = f_{div} - \Delta f_{coarse} (trim[9:6] - 8) - \Delta f_{fine} (trim[5:0] - 32)`. Each follows Adler's relation for the superharmonic divider (Rategh and Lee, "Superharmonic Injection Locked Oscillators as Low Power Frequency Dividers", section III, equation 17), :math:`\sin\theta = (f_{inj}/2 - f_{free}) / f_{lock}`, where :math:`\theta` is the lag of the output's second harmonic against the injection, in radians of the injection. :math:`f_{lock}` is div_lock_low where :math:`f_{inj}/2` lies below :math:`f_{free}` and div_lock_high where it lies above, because the drawn pair holds lock further on one side than on the other. The output phase in its own cycles is half the VCO phase minus :math:`\theta/4\pi`. The relation is static, so the dividers follow the VCO with no lag of their own. Divider Q, injected from the other tank node, sits a quarter of its cycle after divider I, and half a cycle further when q_leads is 1, so the I-to-Q rising-edge spacing is

   .. math::

      \phi_{IQ} = 90^\circ + 180^\circ q_{leads} + (\theta_Q - \theta_I)\,90/\pi.

   A higher trim_i fine code lowers :math:`f_{free}`, raises :math:`\theta_I`, makes ck_i later and the spacing smaller. A divider outside its locking range runs free at :math:`f_{free}`, and an assertion reports the loss. On lock it takes the half cycle nearest its free-running phase. Changing q_leads while the loop runs moves divider Q by half a cycle, which stands for a divider that restarts in its other state.

Feedback divider and prescalers
   fb toggles each time the ck_i phase passes the next multiple of 8 cycles and appears fb_delay later. fb_rst holds fb low. On its release the first toggle, a rising edge of fb, comes with the next rising edge of ck_i, so fb rises between fb_delay and fb_delay plus half a ck_i cycle after the ref edge that releases it. The task ``first_edge(t)`` places the next rising edge of fb at time t and counts on from there. The prescalers toggle on every second rising input edge with a fixed 0.2 ns delay, which sets no loop figure.

vctrl window
   vc_low is set when vctrl falls to vc_low_set and cleared when it rises to vc_low_clear. vc_high is set at vc_high_set and cleared at vc_high_clear. With wide high the ``_wide`` thresholds apply. Crossings are solved inside each vctrl segment.

Quadrature detector
   Chop rotates the four clocks a quarter turn ahead of the latches (ck_q, ck_qb, ck_ib and ck_i into the I, Ibar, Q and Qbar positions), which inverts the sign of the quadrature error in chop 1 against every offset after the rotation. det_offset (:math:`V_{os}`) stands for the latches', XORs', averagers' and comparator's offsets together, referred to the comparator's input. The comparator input is :math:`A = \pm g\,e(\phi) + V_{os}`, with the sign negative in chop 1, averaged with one pole of det_tau, so a change of chop settles like a change of spacing. g is det_gain and :math:`e(\phi)` is :math:`\phi - 90^\circ` for :math:`\phi` below 180 degrees and :math:`270^\circ - \phi` above, because the XOR averages also balance at 270 degrees with the opposite slope. On each rising edge of ref, 0.3 ns later, qerr becomes :math:`A > 0`. The logic takes qerr XOR chop, so the offset moves the null of the two SAR passes in opposite directions. order is high while the spacing lies between 180 and 360 degrees (Q leads I), as ck_q sampled by ck_i reads. iq_swap adds 180 degrees to the spacing, as the output buffers invert the Q pair. The divider pair passes on a spacing change only once it exceeds 1e-4 degree, to save events.

Parameters
----------

Each parameter is a ``real`` in ``nqc_loop_model``, in SI units, taken from the plusarg ``+NAME=value`` where one is given and otherwise from the default below. The defaults are the plan's nominal values, and the datasheet's typical figures where the plan gives none. A bench may overwrite a parameter hierarchically (``model.kvco = 75e6``) after time 0 and before it releases reset. Parameters are read at every event, so a change later in a run takes effect at the next event. The model bench measures every parameter at its corner in its own runs (``benches/model.py``, decks ``benches/model_*.sp``) and passes them as plusargs. It then checks every fit against the logic bench's ranges in ``benches/logic/ranges.txt``, names each parameter that lies outside its range and prints their count (``fits_outside_ranges``), which the row model_fit_ranges of signoff/nilquadclock.toml holds at 0. No fitted file is committed. The bench runs two ngspice processes at once, and the environment variable NQC_SPICE_SLOTS sets another number.

The fits that the divider's injection radians and the VCO's rail runs give, with the loop figures of the same runs (``NQC_SPICE_SLOTS=1 signoff sim signoff/nilquadclock.toml model --corner C --out build/runs/model_final_C``, schematic blocks with the extracted divider pair, figures from the model):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - div_lock_low, div_lock_high (build/runs/mod6_C, not the runs above)
     - 50.0, 70.0 MHz
     - 49.7, 29.8 MHz
     - 10.1, 91.1 MHz
   * - vctrl where the VCO saturates, low and high
     - 0.103, 1.714 V
     - 0.007, 1.491 V
     - 0.026, 2.075 V (beyond the rail)
   * - bandwidth_mhz
     - 1.754
     - 1.549
     - 1.627
   * - phase_margin_deg
     - 59.86
     - 60.51
     - 57.76
   * - lock_time_us
     - 22.717
     - 22.717
     - 22.717
   * - CPU of the run
     - 141 s
     - 222 s
     - 263 s

.. list-table::
   :header-rows: 1
   :widths: 22 8 12 30 28

   * - Name
     - Unit
     - Default
     - Meaning
     - Measured by
   * - vdd
     - V
     - 1.8
     - supply, rails of vctrl
     - the corner
   * - icp_up, icp_dn
     - A
     - 400e-6
     - pump currents at the lock point
     - model_pump
   * - r_filter, c1, c2
     - ohm, F
     - 13.2e3, 27.6e-12, 1.38e-12
     - loop filter
     - model_pump (admittance fit)
   * - pfd_reset
     - s
     - 200e-12
     - width of the PFD's reset pulse
     - model_pfd
   * - pump_offset_charge
     - C
     - 0
     - net charge a comparison with ref and fb aligned, mean of the second to fourth
     - model_pfd (C1 v(nz) plus C2 v(vctrl))
   * - kvco
     - Hz/V
     - 80e6
     - VCO gain at the lock point, positive
     - model_vco
   * - vco_v0
     - V
     - 0.9
     - vctrl at which band 8 gives vco_f_band8
     - model_vco
   * - vco_f_band8
     - Hz
     - 4.0e9
     - VCO frequency at band 8 and vco_v0
     - model_vco
   * - vco_band_step
     - Hz
     - 32e6
     - frequency a band code, positive, a higher code is lower
     - model_vco_band
   * - vco_tune_low, vco_tune_high
     - Hz
     - -48e6, 48e6
     - frequency at the varactor's two ends (vctrl at 0 and vdd) against the frequency at vco_v0
     - model_vco_band at band 8, vctrl 0, vdd/2 and vdd
   * - vc_low_set, vc_low_clear, vc_high_set, vc_high_clear
     - V
     - 0.50, 0.535, 1.30, 1.265
     - window thresholds with wide low
     - model_window
   * - the same with ``_wide``
     - V
     - 0.40, 0.435, 1.40, 1.365
     - window thresholds with wide high
     - model_window
   * - det_gain
     - V/degree
     - 26.4e-3
     - averaged comparator input per degree of spacing error
     - model_detector
   * - det_offset
     - V
     - 0
     - offset of the latches, XORs, averagers and comparator together, at the comparator's input
     - set by the bench (a nominal run has none)
   * - det_tau
     - s
     - 10e-9
     - averager time constant
     - model_detector
   * - div_f_free
     - Hz
     - 2.0e9
     - each divider's free-running frequency at coarse 8, fine 32
     - model_divider
   * - div_coarse_step, div_fine_step
     - Hz
     - 16e6, 0.333e6
     - free-running frequency a code, positive, a higher code is lower
     - model_divider
   * - div_lock_low, div_lock_high
     - Hz
     - 45e6, 45e6
     - locking range at the output below and above the free-running frequency, at the VCO's injection swing
     - divider bench's deck (benches/model_divider_sustain.sp): the sustained range of both staircase runs at the band code, at 5 ps, times the free-running frequency at the band
   * - fb_delay
     - s
     - 465e-12
     - ck_i to fb
     - model_tspc
   * - retime_delay
     - s
     - 150e-12
     - ref to the retimer's hold and fb_rst at their release, the later of the two falling outputs
     - model_retimer
   * - hold_start, fb_rst_start
     - 0 or 1
     - 1, 0
     - the retimer's outputs at time 0
     - set by the bench
   * - q_leads
     - 0 or 1
     - 0
     - divider Q's start-up state, 1 when Q leads I at the pins with iq_swap low
     - model_vco
   * - fb_dead
     - 0 or 1
     - 0
     - the VCO or its bias is dead, fb and fb4 stay low
     - set by the bench

Phase-step bench
----------------

``benches/model_step.sv`` (module ``nqc_model_step_tb``) runs ``nqc_loop_model`` with band 8, coarse trims 8 and fine trims 32 from the state a transistor run measured at its first edge pair. It needs the plusargs ``init_error`` (s, feedback edge minus reference edge, positive when fb lags), ``init_vctrl`` and ``init_vc1`` (V, vctrl and the node between R and C1 at the earlier edge of the pair), ``cycles``, and ``hold_start`` and ``fb_rst_start`` (0 for a run started in lock, as the loop decks pin the retimer), with ``ref_period`` (8e-9 s) optional. The first reference edge is placed 10 ns in, the first feedback edge ``init_error`` from it with ``first_edge``, and both filter nodes are loaded at the earlier of the two. The reference runs at ``ref_period`` unless ``ref_edges`` names a file of the transistor run's own reference edges, one a line in seconds after its first edge (0 first), at least ``cycles`` + 1 of them and more than half a period apart. The loop and lock benches pass it, because their first three reference edges follow a starting oscillator's feedback edges and not the period. It prints ``error K SECONDS`` for each reference edge K from 0, pairing it with the nearest rising edge of fb, then ``done``. A missing plusarg, or an edge file that cannot be read, is short or holds anything but numbers, ends the run with ``$fatal``.

Compile and run it with every model file::

   iverilog -g2012 -o step.vvp -s nqc_model_step_tb benches/model_step.sv model/*.sv
   vvp -n step.vvp +init_error=70e-12 +init_vctrl=0.9 +init_vc1=0.9 +cycles=40 +hold_start=0 +fb_rst_start=0

Loop analysis
-------------

``model/nqc_loop.py`` gives the linear loop from Icp (the mean of icp_up and icp_dn), R, C1, C2, Kvco and N = 32. The open-loop gain is

.. math::

   G(s) = \frac{I_{cp} K_{vco}}{N s} Z(s)\, e^{-sT/2}, \qquad
   Z(s) = \frac{1 + s R C_1}{s (C_1 + C_2) (1 + s R C_s)}, \qquad C_s = \frac{C_1 C_2}{C_1 + C_2},

with :math:`K_{vco}` in Hz/V, :math:`I_{cp}/2\pi` of pump current per radian of error, and the PFD's sampling as a delay of half the reference period T. The bandwidth is the unity-gain frequency of G, and the phase margin is 180 degrees plus the phase of G there, summed from its terms. The closed loop is :math:`N G/(1+G)`, and its -3 dB frequency is printed as well. The response of the REF-to-FB error to a phase step is given without the sampling delay, from the residues of :math:`1/(s(1+G(s)))` at the three closed-loop poles.

With the plan's values (400 uA, 13.2 kohm, 27.6 pF, 1.38 pF, 80 MHz/V) the loop has its zero at 0.437 MHz, its pole at 9.17 MHz, a bandwidth of 2.00 MHz, a closed-loop -3 dB frequency of 3.15 MHz and 62.5 degrees of phase margin, 65.4 degrees without the sampling delay. These figures come from the Python model with the plan's values, not from a measured corner. ::

   python3 model/nqc_loop.py --plusargs model_params.txt

prints ``bandwidth_mhz``, ``phase_margin_deg`` and ``closed_loop_3db_mhz``, and ends with status 1 on a missing, negative or unreadable value.

Agreement with the transistors
------------------------------

``model/agreement.py`` compares the model with the transistors on the phase step. ``read_errors`` reads the step bench's output and fails on a missing ``done``, a line it does not recognise (an assertion's ``ERROR`` line among them), a gap in K or a value that is not finite. ``gap_pct(model_errors, circuit_errors, initial_error)`` is the largest :math:`|e_{model} - e_{circuit}|` over the edges both sequences hold, from the first edge pair on, as a percentage of :math:`|initial\_error|`. It fails on a zero initial error and on fewer than 8 common edges. ::

   python3 model/agreement.py model_step.log circuit_errors.log --initial-error 69.5e-12

prints ``model_error_pct``. The specification's limit is 20%.

Verification
------------

``tests/test_loop_analysis.py`` checks the loop analysis against a textbook type-II third-order loop with its zero at fc/4.5 and its pole at 4.5 fc, which has :math:`\arctan 4.5 - \arctan(1/4.5) = 64.94` degrees of phase margin, less 2.88 degrees with the sampling delay at 2 MHz, and checks the phase-step response against a direct integration of the loop's equations. ``tests/test_agreement.py`` checks the reader and the gap, runs the step bench in Icarus against the linear loop (2.6% of the step apart with the plan's values, 40% with the pump current doubled), and runs ``tests/cases/model_conventions_tb.sv``, which checks each sign above: the band curve, the trim's direction, qerr against chop, order against q_leads and iq_swap, the window's hysteresis, and a dead VCO. ``tests/test_models.py`` runs four short benches in ``tests/cases``: the VCO on a vctrl ramp that passes its tuning end at a known time (one assertion error there and the saturated frequency, none with a wider range), the pump held up until vctrl reaches the rail (one assertion error with the loop closed, none with it open), the feedback divider released from reset (the first fb edge at the next ck_i edge plus fb_delay), and the release retimer (the state from en through two ref edges and until the first edge after en rises, the logic's levels retime_delay after that edge, and the start state held until the first edge).

Limits of the models
--------------------

- The dividers follow Adler's static relation and have no phase dynamics of their own. A code step moves their phase at once.
- Each side of the locking range is the circuit's sustained range, read in 0.5% steps of a staircase that stops at 4.5%. Near the free-running frequency the circuit's phase slope follows Adler's fit to the VCO run (div_adler_range_mhz, printed beside the ranges), which the model does not use.
- The averager has one pole, while the circuit has two (near 4 and 12 ns). det_tau is fitted as the delay of the averaged signal.
- Kvco is constant over vctrl up to the varactor's ends, where it falls to zero at once. The pump currents and the offset charge do not depend on vctrl, and vctrl stops exactly at the rails.
- hold presets both filter nodes at once, while the circuit's preset charges C1 through R.
- Nothing in the models is noisy, so no jitter is ever taken from them.
