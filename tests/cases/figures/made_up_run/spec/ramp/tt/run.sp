culflash figures test case, written by tests/cases/figures/write.py
.param vdd=1.2
.end
