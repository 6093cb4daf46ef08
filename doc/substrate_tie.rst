Substrate tie
=============

The kit's SecondaryProtection (in sg13g2_IOPadIn and sg13g2_IOPadInOut30mA)
places its rppd resistor with the substrate terminal on ``sub!``, which no port
of the pad reaches. Every deck of the project declares ``.global sub!`` ahead of
the netlist and ties it to ground with ``vsub sub! 0 0``. Two tests hold this:
``every_template_ties_sub_to_ground`` reads each template in ``decks/``, and
``the_transistor_deck_ties_sub_ahead_of_the_kit_netlist`` reads the setup of the
playback's transistor deck.

``plivet substrate-tie`` runs the off DC bench of sg13g2_IOPadIn at min (ss,
1.08 V, 3.0 V, 125 C) twice: as the build renders it, and with the ``vsub`` line
removed so that ``sub!`` floats. It prints whether each sweep converged and the
largest difference of each current.

Run of 2026-12-19, ``target/release/plivet substrate-tie``:

==========  ========================  ==================
current     largest difference        at pad voltage
==========  ========================  ==================
I(pad)      12.85 uA                  -0.60 V
I(iovss)    12.84 uA                  -0.60 V
I(iovdd)    15.5 nA                   3.44 V
==========  ========================  ==================

Both sweeps converged over all 1141 points from -4.2 V to 7.2 V. With the tie in
place the sweep is the one the build uses for the In pad's clamp tables at min.
Left floating, ``sub!`` follows the forward-biased junctions near -0.6 V and
moves the GND Clamp current by 12.85 uA, a quarter of the 50 uA floor of the
I-V bound (5% of 1 mA). The plan's earlier run saw 16 uA at -0.58 V.
