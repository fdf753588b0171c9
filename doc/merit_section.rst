Figure of merit
---------------

The figure of merit weighs the sampling rate that the comparator sustains against its power and
its probability of metastability. The project takes it from equation (13) of the comparator
paper (Park and Flynn, "A Regenerative Comparator Structure With Integrated Inductors",
section V). The paper does not write out P_m, and its footnote 4 names Razavi's Design of Analog
CMOS Integrated Circuits for it. The project uses that form, and this is its definition of
F_c::

    F_c = f_ms / P * ln(1 / P_m)                              (samples/J)
    P_m = V_swing / (A_v * V_range) * exp(-T_c / tau_regen)

.. list-table:: Terms and how the merit bench measures them
   :header-rows: 1

   * - term
     - meaning
     - printed as
   * - f_ms
     - the inverse of the shortest clock period at which both overdrive patterns give no wrong
       decision
     - ``fms_ghz``
   * - P
     - average vdd power at f_ms over the 32 decision cycles of the patterns
     - ``power_mw``
   * - A_v
     - v(xdut.outp) - v(xdut.outn) over v(inp) - v(inn), read 10 ps before clk starts to rise,
       with a 5 mV input held since the start of the run
     - ``av``
   * - V_swing
     - the largest magnitude of v(xdut.outp) - v(xdut.outn) while clk is high, in a 500 MHz
       cycle on the same 5 mV input
     - ``vswing_v``
   * - tau_regen
     - the inverse log slope of that split from 30 to 300 mV, as the regen bench fits it
     - ``merit_tau_ps``
   * - V_range
     - 200 mV
     -
   * - T_c
     - half the clock period at f_ms
     -

Because T_c is half the period, f_ms T_c / tau_regen is 1 / (2 tau_regen) whatever the period,
and F_c splits into 1 / (2 tau_regen P) plus (f_ms / P) ln(A_v V_range / V_swing). At
tt_1v80_27 the first term is 103 % of F_c and the second is -3 %, so F_c follows tau_regen and
power far more than the overdrive period.

The specification lists F_c as a stretch row (figure_of_merit, figure ``merit.fc``) at
tt_1v80_27 only, with no limit.

Merit bench
~~~~~~~~~~~

The merit bench (``benches/merit.sp``) runs the overdrive bench's stimulus with the clock period
as a parameter. The input is a cosine at half the clock rate whose samples at the rising edges
give +200/+5 mV, +200/-5 mV, -200/-5 mV and -200/+5 mV, eight decisions each after two cycles of
warm-up, and q and qb carry 5 fF each. A decision is right when q and qb sit within 10 % of vdd
of their rails 20 ps before the next rising edge.

The search runs within one ngspice run. It starts from a bracket of 0.4 to 2 ns and halves it
nine times, to 3.1 ps, with each step a transient of its own after a reset. It then simulates
any end of the bracket that no step has confirmed. The run exits non-zero when the shortest
period passes or the longest one fails, because f_ms would then lie outside the bracket. The
bisection assumes that the decisions switch from wrong to right only once inside the bracket.
Every passing step overwrites ``merit_patterns.txt``, so the file ends as the run at the kept
period. A last transient of 2.2 ns repeats the regen bench's latch cycle (a fixed 5 mV split
at vdd - 0.1 V, clk rising at 1 ns) and writes ``merit_regen.txt``.

The post script (``benches/merit.py``) judges the kept run again with the overdrive post
script's own judge and fails on any wrong decision. It then reads the parts above and prints
``fc`` with them. It fails, and prints no figure, when a record is missing or unreadable, when
the gain input is zero or larger than 10 mV, when the split does not rise through 30 mV and then
300 mV after the edge, and when P_m is not below 1. ``tests/test_merit.py`` covers these cases
and a hand calculation of F_c. It also runs the deck on the behavioural stand-ins under
``tests/cases/merit``, which you can run yourself with::

    .venv/bin/python tests/cases/merit/run.py

Results
~~~~~~~

The figures below come from this command on commit 6b211cf, which took 42 s of wall time on one
core::

    signoff sim signoff/comparator.toml merit --corner tt_1v80_27 --out /tmp/runs/merit_tt -j 2

.. list-table:: Merit bench on the extracted netlist at tt_1v80_27
   :header-rows: 1

   * - figure
     - value
   * - shortest passing period (ps)
     - 1493.75
   * - f_ms (GHz)
     - 0.669456
   * - P (mW)
     - 1.60438
   * - A_v
     - 2.10965
   * - V_swing (V)
     - 0.712924
   * - tau_regen (ps)
     - 45.4404
   * - P_m
     - 1.22908e-7
   * - F_c (samples/J)
     - 6.6395e12

The search log shows which decisions set f_ms. At 1.2 ns the small decisions of both toggling
patterns fail. From 1.4 ns up only the +5 mV decisions after -200 mV fail (decisions 25, 27, 29
and 31), and at 1490.625 ps, the longest failing period that the search tried, decisions 25 and
29 still do. These are the small decisions that follow a large one of the other sign, which is
what the overdrive patterns test. The kept period leaves q more than twice the 686 ps
clock-to-Q given under Sign-off results.

The tau_regen part agrees with ``signoff sim signoff/comparator.toml regen --corner
tt_1v80_27`` on the same commit, which prints tau_ps = 45.44. Both runs use the same stimulus,
so the agreement checks the post script's crossing times against the ngspice measure and not the
time constant itself. Second calculation compares the regen bench with equation (5).

The paper's figures are listed below beside those of the merit bench. Table I (section V) gives the minimum clock
period at which each of COMP I to III passes both overdrive tests, from simulations with
extracted parasitics in 0.18 um CMOS and 4 fF loads. Its F_c are relative to COMP I, and the
paper gives the power of COMP I to III only as relations (COMP II draws the same power as
COMP I and COMP III half of it). Table II (section VI) gives the measured maximum sampling
frequency and power of the fabricated part but no F_c, tau_regen or A_v, so its F_c cannot be
formed. Its f_ms / P is shown instead.

.. list-table:: Figure of merit beside the paper's comparators
   :header-rows: 1

   * - comparator
     - source
     - shortest period or f_ms
     - tau_regen (ps)
     - power
     - F_c
   * - COMP I
     - Table I
     - 650 ps
     - 55
     - not given
     - 1 (reference)
   * - COMP II
     - Table I
     - 250 ps
     - 33
     - same as COMP I
     - 7.8 times COMP I
   * - COMP III
     - Table I
     - 650 ps
     - 41
     - half of COMP I
     - 3.3 times COMP I
   * - fabricated part
     - Table II
     - 3.84 GHz
     - not given
     - 1.85 mW
     - not given, f_ms / P = 2.08e12 samples/J
   * - vinprim comparator, tt_1v80_27
     - merit bench
     - 1493.75 ps (0.669 GHz)
     - 45.4
     - 1.60 mW
     - 6.64e12 samples/J, f_ms / P = 4.17e11 samples/J

Note that the paper's relative F_c cannot be set on the absolute scale of the merit bench, and
that the fabricated part's frequency was measured with coherent sampling rather than with the
overdrive tests.
