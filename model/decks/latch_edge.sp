* ONE EDGE
* Offset at a single edge from the operating point, with no decision before it.
.param history = 0
.param read_at = 1.8n
.csparam read_at = {read_at}
