* TWO EDGES, AS IN A RISING SWEEP
* The drawn latch remembers its last decision by tens of mV, so the transistor comparison's
* staircase is matched by a first edge 0.5 mV below the searched input and a read after the
* second edge.
.param history = -0.5m
.param read_at = 5.8n
.csparam read_at = {read_at}
