===============================================================================
Block interfaces
===============================================================================

1. Supplies and levels
======================

Every subcircuit takes its supplies as ports. The CML supply is ``vcc`` (2.5 V,
the corner parameter ``vcml``), the CMOS supply is ``vdd`` (1.2 V, parameter
``vdd``) and ground is ``gnd``.

CML signals are differential pairs named ``<name>p`` and ``<name>n``. Each side
swings between ``vcc`` and ``vcc - 0.3 V`` at every corner, so an input pair can
take a previous output directly. A block that needs a lower level (a second
stacked pair, a sampling latch) makes it with its own emitter followers.
Base-collector forward bias stays at or below 0.4 V.

Control bits from the controller are CMOS at ``vdd`` levels, active high, one
port per bit, named with the bit index appended (``sel0`` to ``sel4``, ``w0`` to
``w30``, ``trim0`` to ``trim4``).

2. Bias
=======

The ``bias`` block delivers ``vbn``, the base voltage of the unit tail. The unit
tail is one npn13G2 (``Nx=1``) whose emitter goes to ``gnd`` through an rsil of
``w=0.5u l=28u`` (about 400 ohm at typ). ``vbn`` holds 0.2 V across that
resistor at every corner, so the unit current is 0.5 mA at typ and follows
1/R_sheet, and a CML swing made by an rsil load is the same at every corner.
A tail of k units is one npn13G2 with ``Nx=k`` over an rsil of ``w=k*0.5u
l=28u``. Until the bias block is in a bench, a bench may drive ``vbn`` from a
source that computes it at that corner, named as such in the bench.

3. Channel
==========

The channel is single-ended. ``tx`` sinks its current from the A end and holds
the A-end termination (150 ohm rsil to ``vcc``); ``dll_top`` holds, in
``bterm``, a MOS keeper of about 8 kohm for the running clock and a B-end
termination of 150 ohm (a PMOS switch and rsil to ``vcc``) switched in only
while ``arm`` is high. The bench channel is a pi of
``cap_cmim`` to ``gnd``, a series rsil of 150 ohm, and ``cap_cmim`` to ``gnd``,
both capacitors equal. ``ch_rep`` is the same pi with switched capacitors and
has no terminations of its own: it sits between ``tx_rep`` and the copy of
``dll_top``.

4. Ports
========

Table 1 lists every leaf block's ports in the order of its ``.subckt`` line,
and the controller's in the order of its module header.

============  =====================================================================
Block         Ports
============  =====================================================================
bias          vbn vcc vdd gnd
cml_buf       inp inn outp outn vcc gnd vbn
dl_cell       inp inn outp outn band speed0 speed1 vcc vdd gnd vbn
tapmux        in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n sel0 sel1 sel2 sel3 sel4 outp outn vcc vdd gnd vbn
pi            ap an bp bn w0 .. w30 outp outn vcc vdd gnd vbn
pi_buf        inp inn outp outn vcc gnd vbn
tx            inp inn pulse en a vcc vdd gnd vbn
ch_rep        a b sel0 .. sel7 trim0 .. trim4 vcc vdd gnd
bterm         b mean arm hold vcc vdd gnd
conv          inp inn freeze out vcc vdd gnd vbn
echo_drv      clk arm qual b disarm vcc vdd gnd vbn
idle_det      b clk disarm arm qual vcc vdd gnd vbn
rx            a en pulse out vcc vdd gnd vbn
cal_smp       d clk q vcc vdd gnd vbn
pg            fire ref pulse vcc vdd gnd vbn
pd            ref fb early edge_ok vcc vdd gnd vbn
div2          inp inn out vcc vdd gnd vbn
div8          in rst_n clk_ctl vdd gnd
dll_ctrl      clk_ctl clk_aon rst_n early edge_ok cal_late band speed even_sel
              odd_sel pi_w mir_sel mir_trim tx_en tx_rep_en fire cal_en lock lol
              lor cal_err reg_we reg_addr reg_wdata reg_rdata
============  =====================================================================

Notes on the ports:

- ``dl_cell``: ``band`` high selects the low band (long cells, 1.0 GHz end).
  The speed code 2 ``speed1`` + ``speed0`` trims the cell's delay, code 3 the
  slowest; code 0 is about 0.55 to 0.67 of code 3, depending on the corner.
  A ninth cell loads the last tap as the next cell loads every other.
- ``tapmux``: ``sel`` is one-hot; the odd multiplexer uses inputs 0 to 3 and
  holds ``sel4`` low. Every input pair has a dummy pair on the same tap; the
  select turns on the tail of one or the other, so a tap's load does not
  depend on the select.
- ``pi``: ``w0`` to ``w30`` is a thermometer code; with every ``w`` low the
  output follows ``a``, with every ``w`` high it follows ``b``.
- ``pi_buf``: two limiting stages between ``pi`` and the split into ``tx``
  and ``tx_rep``, at the same output levels as ``pi``.
- ``tx``: sinks its current from ``a`` while (``en`` and ``in``) or ``pulse``
  is high. ``pulse`` and ``en`` are CMOS.
- ``ch_rep``: ``sel`` is a thermometer, ``sel_k`` high for k up to the coarse
  code c (0 to 7, so code 0 has one cell on); ``trim`` is binary, bit k adds
  2^k trim units.
- ``bterm``: ``mean`` is the converter's threshold: 3 % under ``vcc`` while
  ``arm`` is high, otherwise the B end's own mean through a 1.6 ns filter,
  held while ``hold`` is high (``dll_top`` ties ``hold`` to ``arm``).
- ``conv``: ``out`` is the CMOS flop clock after the clock buffer and the flop
  load; ``freeze`` high holds the duty-cycle corrector's state. The corrector
  trims a slewed node after the limiting gain; a higher ``dcc`` shortens the
  high time.
- ``echo_drv``: a one-shot sink of about 1 ns at the ``tx`` current from
  ``b``, on the falling ``clk`` that ends a pulse which ``qual`` marked as held
  high for over 1 ns, while ``arm`` is high, and only from a pulse that
  started after ``arm`` rose. One echo for each arming; ``disarm``, a 1 ns
  pulse after the one-shot ends, empties the idle timer.
- ``idle_det``: ``arm`` rises 20 to 40 ns after ``b`` has gone idle, judged
  against a replica of the idle B end's own level, and from power-up only
  after ``b`` has been idle as long; it also freezes the corrector. ``qual`` rises once ``clk`` (``clk_top``) has been
  high for about 1 ns, which a running clock of 1.0 GHz or more never is.
- ``rx``: ``out`` is CMOS, high once the A end falls 0.1 V below ``vcc``
  (half the settled echo), counted only after ``pulse`` has ended and the A
  end has recovered. ``en`` gates only the CMOS comparator and output; the
  CML core stays on.
- ``cal_smp``: ``q`` (``cal_late``) is high when ``d`` rises after ``clk``,
  that is when the channel's echo at ``rx`` comes after the replica's at
  ``x_rep``. It holds until the next pair of rising edges.
- ``pg``: one ``pulse`` of six ``ref`` periods for each rising edge of
  ``fire``, starting one clock-to-output delay after a rising ``ref`` edge.
  ``fire`` stays high for six periods and then low for six.
- ``div2``: CML in, CMOS out at half the frequency; ``div8`` divides that by 8
  with kit flip-flops.
- ``dll_ctrl``: ``clk_ctl`` is the reference divided by 16 (``div2`` and
  ``div8``), 62.5 MHz at 1.0 GHz and 125 MHz at 2.0 GHz; the loop runs on it.
  ``clk_aon`` is a CMOS clock at ``vdd`` levels of 20 MHz +/- 100 ppm that
  runs whether the reference does or not. It clocks the loss-of-reference
  detector and the register port (``reg_we``, ``reg_addr``, ``reg_wdata`` and
  ``reg_rdata`` are synchronous to it), and the controller is designed and
  tested at that frequency alone. The detector samples a toggle of
  ``clk_ctl``/16, whose levels last 64 to 128 ns, and raises ``lor`` after 16
  ``clk_aon`` cycles without a change (800 ns at 20 MHz). By that count, not
  by a run: the window grows as ``clk_aon`` slows (16 us at 1 MHz, so longer
  stops pass unseen), below about 15.6 MHz a sample no longer falls in every
  level, and above about 125 MHz the window is shorter than a level at
  1.0 GHz, so ``lor`` rises on a running reference. ``rst_n`` is asynchronous
  and synchronised in each clock's domain.

  The controller's own bench (``logic``, the RTL in Icarus closed around the
  model fitted at typ, ``clk_aon`` at 20 MHz) had 14 cases and 0 failures in
  the CI run of 807e537. Among them: with ``clk_aon`` 100 ppm fast and 100 ppm
  slow against ``clk_ctl`` at 62.5 and 125 MHz, no ``lor`` and no drop of
  ``lock`` over 20 us; a reference stopped high or low for 5 us raises
  ``lor``, keeps the codes and relocks 992 ns (1.0 GHz) and 536 to 537 ns
  (2.0 GHz) after its return; a stop of 300 ns raises no ``lor``. The model
  bench, with ``clk_aon`` at 20 MHz, relocks in 0.99, 0.90 and 0.90 us at
  worst at typ, fast and slow after stops of 1 and 100 us, and locks from
  reset in 7.34, 8.92 and 9.1 us (CI run of 5f8dbab, model fitted to
  schematic sweeps).
  No other ``clk_aon`` frequency is run here.

5. Line position and detector sense
===================================

The forward line has taps 0 to 8: tap 0 is the first cell's input and tap k
the output of cell k. Even taps 0, 2, 4, 6, 8 go to the even multiplexer
(``even_sel`` index = tap / 2) and odd taps 1, 3, 5, 7 to the odd multiplexer
(index = (tap - 1) / 2). The interpolator's ``a`` input is the even
multiplexer and ``b`` the odd one.

The controller holds one position P from 0 to 248 (31 fine steps a coarse
cell). With k = P div 31 and r = P mod 31:

=========  ===================  ===================  ===============
k          even tap             odd tap              weight w on b
=========  ===================  ===================  ===============
even       k                    k + 1 (k < 8)        r
odd        k + 1                k                    31 - r
=========  ===================  ===================  ===============

``pi_w`` is the thermometer of w (bits 0 to w - 1 high). A multiplexer only
changes its tap while its weight is zero, so no coarse change reaches the
output. At P = 248 the odd multiplexer stays on tap 7.

The mirror code is a coarse code c (0 to 7, ``mir_sel`` thermometer with bits 0
to c high) and a trim t (0 to 31, ``mir_trim`` binary).

The phase detector samples ``clk_base`` at the rising edge of the copy's
``clk_top`` (``fb``) and again 80 ps later. ``early`` is high when ``clk_base``
was still low at the ``fb`` edge, so the line needs more delay (P up).
``edge_ok`` is the second sample: high near a rising edge of ``clk_base``, low
near a falling one. Band ``band`` high is the low band.
