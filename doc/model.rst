Real-number model
=================

The real-number model describes the whole modulator in SystemVerilog for Icarus Verilog. The resonator, the input, the comparator and both DACs are real-valued equations in ``model/giabandpassfir_model.sv``, and the tap register is the RTL itself (``rtl/taps.sv``). ``model/giabandpassfir_bench.sv`` is the top. It reads the parameter file, generates CLK and RST_N, and writes the bitstream. Every quantity is in the units of the loop model (``giabandpassfir/loop.py``), so that the model and ``loop.simulate`` can be compared bit for bit.

Equations
---------

The resonator states x1 and x2 obey dx/dt = A x + b (d - u), with t in units of T, w = (π/2)(1 + detuning), A = [[-w/Q, -w], [w, 0]] and b = (w, 0). d is the FIR DAC level and u is the input. Between events the model advances the states exactly. With a = w/(2Q) and wd = sqrt(w² - a²), the homogeneous part is Φ(t) = exp(-a t) [cos(wd t) I + sin(wd t)/wd (A + a I)], and the particular solution is (0, c) for a held drive c plus the real part of a phasor for the tone. Q may have either sign and may be infinite, and \|Q\| must exceed 0.5.

The input is u(t) = input_gain (amplitude cos(2π frequency t + phase) + n_k), where t = 0 is the first rising clock edge and n_k is a Gaussian level held from rising edge k to rising edge k + 1. The held noise reaches the band at sinc(1/4) of its rms, while the tone is not held.

At each rising edge the comparator decides D = 1 when y + offset ≥ 0, with y = -(k0 x1 + Σ fast_k t_k), where t_k is +1 or -1 for TAP[k] high or low. Only the sign of y matters, so y, k0, fast_k and offset may take any common unit. The design defaults are loop units. The parameters of a corner (``blocks.model_parameters``) give them in volts at node Y, v(YP) - v(YN), as the impulse run measures it, while x1, x2, u, d and limit stay in loop units. There the offset is OTA2's offset at Y (``benches/ota_offset.sp``) less the comparator's trip point (``benches/offset.sp``), because Q, and with it D, turns high once v(YP) - v(YN) exceeds the trip point. The FIR level is d = Σ fir_gain_k s_k t_k / 4 with s = (+1, -1, +1, -1). The register shifts on the falling edge, and d follows TAP at that instant. Both OTA outputs are clipped at ±limit after each step.

Timing and reset
----------------

=================  ==========================  ==================================================
Event              Time                        Action
=================  ==========================  ==================================================
CLK rises          k T                         States advanced, y formed, D decided, noise drawn
CLK falls          (k + 1/2 + j_k) T           Register shifts, FIR level changes
RST_N rises        release T, before the edge  States start from zero at this instant
=================  ==========================  ==================================================

j_k is a Gaussian of rms jitter_rms, drawn for every falling edge. The run stops if an edge would move by more than 0.45 T. While RST_N is low the register is cleared, so every tap reads -1, and the states are held at zero. The fast path then puts -1/3 on y at the design coefficients. The decision at the release edge is the first bit. Bit n is decided at the rising edge (release + n) T, so it equals bit n of ``loop.simulate`` run with phase + 2π frequency release and ``reset_bit = -1``. The transistor bench releases RST_N at 16 µs with its clock rising at every whole microsecond, which is release = 16 on the same time origin.

The noise and the jitter come from two xorshift64 streams, both seeded from ``seed`` through splitmix64, and Box-Muller turns each pair of draws into two Gaussians. A run therefore repeats exactly, and a change of jitter leaves the noise sequence alone.

Parameter file
--------------

The file has one ``name value`` line per parameter, in any order, and blank lines are allowed. Every name must be given exactly once. An unknown name, a missing one, a repeated one or a value that is not a number stops the run with ``$fatal``.

==============  ========================  ===========================================
Name            Default in the driver     Meaning
==============  ========================  ===========================================
count           (given)                   Bits written, from the release edge
release         16                        Cycles with RST_N low, at least 1
amplitude       0.5012 (-6 dBFS)          Tone amplitude, full scale 1
frequency       0.251302                  Tone frequency in units of fs
phase           0                         Tone phase at t = 0 (rad)
input_gain      sinc(1/4) = 0.9003        Weight of the input against the FIR DAC
detuning        0                         Relative error of the resonance frequency
quality         inf                       Resonator Q, ``inf`` for none
k0              -sqrt(2)/3                Weight of x1 at node Y, unit of y
fast0..fast3    -7/12, 5/12, -3/12, 1/12  Fast-path weights at samples 2, 4, 6, 8, unit of y
fir_gain0..3    1                         Relative weight of each FIR tap
offset          0                         Offset added to y, unit of y
limit           1e6                       OTA output limit on x1 and x2, loop units
noise_rms       0                         Held input noise, rms per cycle, input units
jitter_rms      0                         Falling edge jitter, rms in units of T
seed            1                         Seed of the noise and jitter streams
==============  ========================  ===========================================

The bench is run as ``vvp -n MODEL.vvp +params=FILE +bits=FILE``. The bit file holds one decision per line as ``1`` or ``-1``.

Python driver
-------------

``giabandpassfir/model.py`` compiles the model with ``iverilog -g2012`` and runs it. ``Parameters`` holds the circuit values above with the design defaults, and ``Tone`` holds amplitude, frequency and phase.

============================================  ================================================================
Function                                      Returns
============================================  ================================================================
``compile_model(folder)``                     Path of the compiled model, built once per source hash
``run(count, parameters, tone, folder)``      NumPy array of count bits, ±1.0, bit 0 at the release edge
``execute(text, count, folder)``              The same for the text of a parameter file
``worst_sndr(parameters, phases, ...)``       Worst SNDR (dB) over the phases and the figure of each
``settled(parameters, tone, folder)``         The 2^16 bits that follow 1024 cycles of settling
``records(cases, folder, workers)``           ``settled`` of each (parameters, tone) case, four runs at a time
``parameters_from_json(path)``                ``Parameters`` from a corner's ``parameters.json``
``plain(parameters)``                         The same circuit as the plain NRZ loop
============================================  ================================================================

A corner's ``parameters.json`` is a JSON object that gives every field of ``Parameters`` once, with ``fast`` and ``fir_gains`` as lists of four numbers and ``seed`` and ``release`` as whole numbers. ``quality`` may be any number or ``Infinity``. A file that cannot be read or parsed, a missing or unknown field, or a value of the wrong type raises ``ValueError``. ``tests/cases/model_parameters.json`` is an example.

A missing iverilog or vvp, a failed compile, a non-zero exit, an error line from vvp, or a bit file of the wrong length or with any other content raises ``ModelError``. Values that cannot be written (NaN, an infinite value other than Q, a count or release below 1) raise ``ValueError``. ``worst_sndr`` runs 1024 cycles of settling ahead of each record and runs the phases through ``records``.

SNDR
----

``giabandpassfir/sndr.py`` measures the SNDR of the -6 dBFS tone at 251.302 kHz on a record of 2^16 samples with a Blackman-Harris window, in the band from 248.05 to 251.95 kHz. The eleven bins around the tone are the signal. A record of another length, one with NaN, or a bitstream with values other than ±1 is rejected. The figure of the model is the worst over sixteen input phases, k·π/8 for k = 0 to 15, because the loop is tonal. The loop's equations are odd in the input, but the start from the cleared register is not, and in the ideal loop a phase and its opposite differ by up to 3.9 dB (61.84 dB at 3π/8 against 57.93 dB at 11π/8), so the phases cover a whole period and not half of it.

Low input levels
----------------

Below about -43 dBFS the loop holds its bitstream from the cleared register (see `Input level`_). A held record keeps one value, or alternates at fs/2, from its first bit to its last. What a part does there depends on the sign of the resonator's Q. With a positive Q (lossy) the states decay and the bitstream stays held, which a decimator can flag. With a negative Q the open resonator grows out of the hold with a time constant of 2\|Q\|/w0, and the loop then runs as an oscillation locked to the input, so that the fitted tone reads far too high. Rz in both integrators is sized for a positive Q at every corner (``cells/resonator.spice``). The ``model`` bench at ab5a798 read +649 at tt_27c_1v80, +780 at ss_0c_1v62 and +332 at ff_70c_1v98 after the trim (schematic OTAs, extracted array).

``giabandpassfir/lowlevel.py`` classifies the settled records of the SNDR rows.

============================================  ================================================================
Function                                      Returns
============================================  ================================================================
``held(bits)``                                True for a record held over its whole length
``tone_error_db(bits, amplitude)``            None for a held record, else the signed error (dB) of the tone
                                              fitted at 251.302 kHz (``tonefit.fit_tone``) against the input
``summary(errors)``                           Phases neither held nor within 1 dB, held phases, and the
                                              lowest and highest error of the others
``phase_errors(parameters, level, ...)``      ``tone_error_db`` of each input phase at a level (dBFS)
============================================  ================================================================

A record that is not one-dimensional, is shorter than 64 bits or holds values other than ±1 raises ``ValueError``, as do an input amplitude that is not positive and an empty or non-numeric list of errors. A record that is not held and carries no tone at all reads -inf.

The ``model`` bench runs the sixteen phases at -50 and -60 dBFS with the corner's parameters, noise included, after the mismatch samples have returned. It prints these figures for each level (``50`` or ``60``).

===================================  ==============================================================  ==================
Figure                               Meaning                                                         Row
===================================  ==============================================================  ==================
``low_level_50_misses``              Phases neither held nor with the tone within 1 dB of its input  ``low_level_50``, 0
``low_level_50_held``                Held phases
``low_level_50_error_low_db``        Lowest tone error (dB) of the phases that are not held
``low_level_50_error_high_db``       Highest tone error (dB) of the same phases
===================================  ==============================================================  ==================

The two error figures are printed only when at least one phase is not held. The two levels add 32 records to the bench, about 35 s of wall time.

``tests/cases/model_parameters_tt_q_negative.json`` holds the parameters of tt_27c_1v80 on the circuit before Rz was split into poly and metal, with Q = -3137. ``tests/test_lowlevel.py`` checks that both rows miss on them.

Figures
-------

``scripts/model_sndr.py`` gives these figures at the design parameters.

==========================================  ========================================================================================================
Case                                        SNDR, worst of sixteen phases (each phase, k = 0 to 15)
==========================================  ========================================================================================================
Ideal                                       56.0 dB (59.4, 63.5, 63.3, 61.8, 57.6, 61.8, 57.4, 56.0, 60.6, 62.4, 65.8, 57.9, 58.4, 62.8, 56.4, 58.5)
1% rms jitter on the falling edge, seed 1   52.8 dB (53.2, 53.7, 53.4, 53.2, 52.8, 54.4, 53.9, 53.6, 53.9, 53.4, 53.8, 53.4, 53.4, 53.3, 54.1, 54.2)
==========================================  ========================================================================================================

A run of 2^16 cycles took 2.6 s of CPU ideal and 4.5 s with jitter, because every moved edge needs its own transition matrix. The ``model`` bench runs four records at once, so its sixteen phases take about 17 s of wall time.

The tests in ``tests/test_model.py`` check the model against ``loop.simulate`` bit for bit over 4096 bits, with and without circuit errors, and check the levels of noise and jitter against their closed-form SNDR.

Sweeps and plots
----------------

These runs are outside CI. Each takes the design parameters by default, or a corner's file through ``MODEL_PARAMETERS``, except ``level_sweep``, which takes the three sign-off corners' files from ``SWEEP_RUN`` (the last sign-off run's model bench by default). Each writes into ``MODEL_OUT`` (``doc/plots`` by default). The generated tables name the commit and date of their run, and every figure below comes from the real-number model.

===================  ==========================================  ==========================================
Target               Script                                      Output
===================  ==========================================  ==========================================
``model_levels``     ``scripts/model_levels.py``                 ``model_levels.rst``, ``model_levels.png``
``model_jitter``     ``scripts/model_jitter.py``                 ``model_jitter.rst``
``model_plots``      ``scripts/plot_model_spectrum.py``          ``model_spectrum.png``
``level_sweep``      ``scripts/level_sweep.py``                  ``level_sweep.rst``, ``level_sweep.png``
===================  ==========================================  ==========================================

Input level
~~~~~~~~~~~

The level sweep runs from -80 to -10 dBFS in 5 dB steps and from -10 to 0 dBFS in 1 dB steps, and then fills the 5 dB step across the 0 dB crossing in 1 dB steps. A level is "held" when the whole record of a phase is one value. The dynamic range is the level above which the worst-phase SNDR stays at or above 0 dB up to the peak, interpolated linearly. The loop is taken to overload at the first level above the peak whose SNDR is 6 dB or more under it.

.. include:: plots/model_levels.rst

.. image:: plots/model_levels.png

The dynamic range of the noise-free model is set by a start-up threshold and not by its noise floor. The cleared register holds every tap low. A constant bitstream puts nothing on the four-tap DAC because its alternate taps cancel, and the fast path then holds Y at -1/3, so D stays low until the input alone swings k0 x1 past 1/3. Just above that threshold the worst phase falls back into the held state for part of the record, which keeps its SNDR near 0 dB. Circuit noise, an offset or a finite Q in a corner's parameters will move this threshold. Between -40 and -15 dBFS the SNDR does not rise monotonically and differs by up to 20 dB between phases, because the second-order loop is tonal.

Usable range at each corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make level_sweep`` runs each corner's parameters at their own Q and again with the sign of Q reversed, from -80 to -50 dBFS in 5 dB steps, to -30 dBFS in 2 dB steps and to 0 dBFS in 3 dB steps, over the sixteen phases. A level is usable when every phase carries the tone within 1 dB, a held phase counting as outside, and the usable range starts at the lowest level from which every level upward is usable. The plot shows the tone error of the worst phase and the worst SNDR against level.

.. include:: plots/level_sweep.rst

.. image:: plots/level_sweep.png

At its own, positive Q every corner holds all sixteen phases at -50 and -60 dBFS, and from -80 dBFS up to -46 dBFS at tt_27c_1v80, -44 dBFS at ss_0c_1v62 and -40 dBFS at ff_70c_1v98. Just above the hold, a record that holds for part of its length counts as a wrong tone, and the tone settles within 1 dB from -34, -27 and -27 dBFS. With the sign of Q reversed no phase is held at any level, and below about -45 dBFS the tone reads 5 to 20 dB high, which is the locked oscillation.

Clock jitter
~~~~~~~~~~~~

The four-tap loop is compared with the plain NRZ loop, whose single tap of level ±1 at 1.5 T needs k0 = -sqrt(2)/3 and a fast tap of -1/3 at sample 2. The two ideal loops have the same loop filter, but the cleared register gives them different starting states.

.. include:: plots/model_jitter.rst

The four-tap loop keeps about 6 dB more SNDR than the plain loop with 1% T rms jitter. The error charge of a moved edge is the jitter times the DAC level step. The NRZ level changes at half of the edges by a full step of 2, while the FIR level changes at most edges but by 0.5 or 1 (at the design parameters, never by 2). For the fs/4 carrier alone the four taps add in phase and the steps are the same as with NRZ, but the FIR removes the shaped noise outside the band, which causes most of the level changes, so the mean square step is about 8 dB lower.

Spectrum
~~~~~~~~

.. image:: plots/model_spectrum.png

The spectrum is the model's bitstream at -6 dBFS and phase 0 over 2^16 samples with a Blackman-Harris window, normalized so that a full-scale sine reads 0 dBFS. The band is shaded. Its title names the parameters, the commit and the SNDR of that phase.
