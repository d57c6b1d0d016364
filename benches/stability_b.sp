stability_a: capacitive, common-mode and feedthrough loop gains, range B
.param range_level=1
.include benches/stability.inc
.end
