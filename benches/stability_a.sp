stability_a: capacitive, common-mode and feedthrough loop gains, range A
.param range_level=0
.include benches/stability.inc
.end
