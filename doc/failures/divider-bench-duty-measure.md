# Divider bench read a negative duty cycle

The divider bench's first duty measurement paired the second rising edge of fb with the second falling edge, which came earlier, so the duty came out negative.

Cause: edges were counted from the start of the run rather than from the edge before.

Fix: each edge is found after the one before it (`when ... td=`).
