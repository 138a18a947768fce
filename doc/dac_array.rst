DAC unit array
==============

The cell ``dac_array`` contains every unit resistor of both feedback DACs, 40 units with their dummies. Each FIR tap has one unit on each driver end, and the ends enter VGP and VGN crossed so that the taps weigh +1, -1, +1 and -1. The fast-path taps have 7, 5, 3 and 1 units on each end and enter YP and YN, with taps 1 and 3 crossed. The layout is drawn by ``scripts/draw_dac_array.py`` with klayout.db, and ``make layout`` writes ``build/layout/dac_array.gds``.

Unit and segments
-----------------

A unit is four res_high_po segments in series, joined by metal 1 at their heads. Each segment is its own instance in the schematic (subcircuit ``dac_unit``), so each draws its own mismatch and LVS compares every size.

==========================  ==============================================
Device                      sky130_fd_pr__res_high_po, w = 0.69 µm
Segments per unit           4
Segment body length         161.3 µm
Segment pitch               1.17 µm
Unit resistance, tt, 27 °C  305.98 kΩ
==========================  ==============================================

The body is 161.3 µm and not 648.6/4 µm long because every segment adds a contact head in series. The single res_high_po of l = 648.6 µm that the unit replaces gives 306.00 kΩ, so the unit is 0.008% lower and the loop scaling is unchanged. Both figures come from the ``array`` bench at tt_27c_1v80 with mismatch off (``signoff sim signoff/dac_array.toml array --samples 0``), on the schematic for the single unit and on the extracted layout for the segments. The schematic of the segments gives the same 305.98 kΩ.

Placement
---------

The 40 units stand in one row of 160 segment columns, every unit in the same orientation. The current enters at the bottom of the left segment, goes up, crosses to the second segment at the top, and so on, so both ends of a unit are at the bottom of the row. The right half of the row holds the taps of the left half in mirror order, with the P and N ends exchanged. The units of every tap therefore have their centroid at the centre of the row, and each mirrored pair has one unit on DPk and one on DNk. Within a half, the taps are spread in proportion to their unit counts, starting at the centre.

The map lists the units from left to right, ten to a line. Fk is FIR tap k and Ck is fast-path tap k, and P or N names the driver end (DPk or DNk) that the unit hangs from. ``scripts/draw_dac_array.py --map`` prints the same order.

::

    units  1-10   C0P C1P C2P C0N F3P C1N C0P F2P C2N C1P
    units 11-20   C0N F1P F0P C0P C3P C1N C0N C2P C1P C0P
                  ------------------- centre ------------------
    units 21-30   C0N C1N C2N C0P C1P C3N C0N F0N F1N C0P
    units 31-40   C1N C2P F2N C0N C1P F3N C0P C2N C1N C0N

Two full-length dummy columns stand at each end of the row, and a row of short dummy segments (4 µm body, same pitch and orientation) runs above and below it. Every dummy has both heads tied to VSS in li. A p+ tap ring 0.48 µm from the poly surrounds all three rows and ties the substrate, which is the body terminal of every segment, to VSS. Metal 1 crosses only the lower dummy row and the ring, never an active body.

The array is 194.8 µm by 194.2 µm (37,828 µm²).

.. image:: plots/dac_array.png
   :width: 400

The plot shows poly, li, metal 1, metal 2 and the tap ring. It is drawn by ``scripts/draw_dac_array.py`` (``make layout_plot``).

Ports
-----

Every port is a metal 2 track, 0.32 µm wide at 0.7 µm pitch, in a channel below the tap ring. The tracks run the whole width of the array, and each unit end drops to its track in metal 1 with a via. The pins are labelled on metal 2 at the left end of each track (x = 0 to 1 µm), and a connection can be made anywhere along a track. The ring reaches the VSS track under the two outer dummy columns. Capacitances are from the extraction of the run below (Magic, capacitance only) and count everything on the net, coupling to other ports included.

======  =====================  ================
Port    Track centre y (µm)    Wiring (fF)
======  =====================  ================
VSS     8.56                   230.9
VGP     7.86                   45.2
VGN     7.16                   45.5
YP      6.46                   77.3
YN      5.76                   78.3
DP0     5.06                   56.3
DN0     4.36                   57.0
DP1     3.66                   51.3
DN1     2.96                   51.6
DP2     2.26                   45.3
DN2     1.56                   45.5
DP3     0.86                   38.5
DN3     0.16                   31.1
======  =====================  ================

Matching testbench
------------------

The ``array`` bench holds VGP, VGN, YP and YN at VCM (0.8 V) with voltage sources and drives each end from VREFP (0.95 V) or VREFN (0.65 V). Each reference has 100 Ω of source resistance, and each end has a switch of 700 Ω per unit that it drives. Each tap is flipped alone, and half the change of the differential currents is its share, read as VGN minus VGP for the FIR taps and YP minus YN for the fast path. The shares are normalised to one unit pair (one resistor on each end), taken as the sum of all eight share magnitudes over 20, which is the mean of all 40 resistors. A shift common to the whole array therefore cancels. The bench prints every tap weight, the mean unit resistance (``unit_kohm``) and ``tap_error_pct``, the worst error of any weight against 1, -1, 1, -1 and 7, -5, 3, -1.

Results
-------

The extracted-layout run of ``signoff/dac_array.toml`` on 2026-12-21 ended SIGNOFF PASS in 18 s of wall time.

==================================================  ==================================================
Check                                               Result
==================================================  ==================================================
DRC, the kit's KLayout deck and Magic's full rules  no violation
LVS                                                 162 devices and 13 ports match
Wiring capacitance                                  496.6 fF
array_matching, tt_27c_1v80, 20 samples             0.166% worst (sample 15), 0.5% at most
Layout fault ``unit_jumper_overrun``                caught by LVS, ports shorted
==================================================  ==================================================

That run draws its 20 samples at tt_27c_1v80 only. The two other corners were run on the same extracted layout with ``signoff sim signoff/dac_array.toml array --corner CORNER``.

================  =====================  =====================  =====================
Figure            tt, 27 °C, 1.8 V       ss, 0 °C, 1.62 V       ff, 70 °C, 1.98 V
================  =====================  =====================  =====================
tap_error_pct     0.047 to 0.166%        0.047 to 0.166%        0.048 to 0.166%
unit_kohm         305.90 to 306.02       338.40 to 338.53       271.33 to 271.44
================  =====================  =====================  =====================

The errors are nearly equal at the three corners because the resistor corner and the temperature move every segment alike, and a sample draws the same mismatch at every corner.

Layout fault
------------

``tests/faults/unit_jumper_overrun.patch`` lets the jumper loop of the drawing script run one segment too far, so the last segment of every unit gets a metal 1 jumper to the column on its right. The output end of each unit is then joined to the input end of the next, and LVS reports the driver ends shorted to each other and to the held nodes. The fault entry rebuilds the layout of the patched copy with ``make layout``.
