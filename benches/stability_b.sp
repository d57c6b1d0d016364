stability_b: capacitive, common-mode and feedthrough loop gains, range B
.param range_level=1 electrode=1p
.include benches/stability.inc
.end
