# Two labels on one point joined two nets

In one netlist of wincmp, fine_hi had a doubled driver. Two lab_pin labels had been placed on the same coordinate, and xschem joined their nets without a warning.

Cause: xschem connects by position.

Fix: every label sits on exactly one device pin, and the netlist is read after each change to check the connections.
