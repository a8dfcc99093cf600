Negative output conductance of a W0.42 L20 pfet
===============================================

The zero-current flag first used three pfets of W0.42 L20 in series on vtop. At ss the kit's model gives that size a negative Pclm, so its output conductance is negative, and the flag's ss runs failed with it.

Fix: W0.5 L20. We use no W0.42 device with a long channel.
