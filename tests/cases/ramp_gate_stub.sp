* Ramp gate bench stub: a conductance from ramp to bp whose resistance peaks at a set level
VRAMP ramp 0 0.8
BBP bp 0 V = v(ramp) - 1m
BGATE ramp bp I = {direction}*(v(ramp) - v(bp))/({base} + {peak}*exp(-((v(ramp) - {level})/0.02)^2))
