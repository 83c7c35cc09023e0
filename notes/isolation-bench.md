# Isolation bench: transients that would not start

The isolation bench (benches/isolation.py) feeds both rails through 1 Ohm and 1 nH on VDD and
on VSS. Its first versions stopped within the first nanosecond of the transient with "timestep
too small", at one corner or another and never at the same one twice:
- with the board's ground as ngspice's node 0 and the macro's VSS pin a node of its own, at
  fast (12 ps, at the VSS pin) and then at tt and slow (1.4 and 144 ps) as the time step or
  the drawing changed;
- with the macro's VSS pin as node 0, at fast (0.34 ns), on the branch current of the
  synthesizer's EN source.

Cause. The configured abstol of 1e-17 A, set for the reference's picoampere nodes, also holds
the branch currents of the bench's ideal logic sources, which carry only the femtoamperes of
the gates they drive. With the supply network's inductors in the circuit, the round-off at the
start of the transient was larger than that tolerance. Changing the time step or the
integration method only moved the failure.

Fix. The macro's VSS pin is ngspice's ground, with the board's ground behind 1 Ohm and 1 nH,
which also reads each victim against the pin as the bench requires. Each logic source drives
100 kOhm to ground besides its gate, so that its branch current is microamperes, and each
inductor has 100 Ohm in parallel, which acts above 16 GHz only. No solver setting was changed.
With these, the bench ran at tt, slow and fast in the sign-off run on 356e7a6.
