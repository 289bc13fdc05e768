# Detector bench read a wrong replica level

In two of nine runs of the detector bench, `.ic` with an operating point let vrep start near 0 V without any error (gmin stepping had failed and the run went on), so vrep read 41 mV instead of about 80 mV.

Cause: the operating point of a clocked mixer with `.ic` on a slow filter node is not reliable, and ngspice does not stop when gmin stepping fails.

Fix: the bench starts the transient with `uic` from stated node levels.
