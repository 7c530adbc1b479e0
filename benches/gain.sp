amethyst-gate voltage gain to the mixer gate in both modes

.include gain.inc
.end
