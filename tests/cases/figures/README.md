# Made-up runs for the figure tests

The folders here are test cases for `culflash/figures.py`, not runs of the design. `write.py` writes all of them, and we commit them with it.

- `made_up_run` has the structure of a full sign-off run's folder. Its ramp at tt is the measurement tests' synthetic ramp. Its trips after calibration and its `model.json` are made up, and the model's figures come from `model/equations.py` applied to invented terms.
- `made_up_offset` has the structure of the folder that make offset writes, with made-up trips before calibration.

Each group of 30 trips alternates between its mean plus and minus a half-spread, so its sigma is the half-spread times the square root of 30/29. The eight groups all differ, so a swapped channel, corner or phase changes the statistics that the tests check.
