stability_a: capacitive, common-mode and feedthrough loop gains, range A
.param range_level=0 electrode=1p
.include benches/stability.inc
.end
