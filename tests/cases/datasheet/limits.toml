# Datasheet test limits: three corners and one row of each kind
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 2.3
temp = 105
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 2.7
temp = 105
res = "wcs"
cap = "wcs"
hbt = "bcs"

[[spec]]
name = "gain_fwd"
figure = "sp_full.s21_fwd_db"
min = 10
unit = "dB"
about = "S21 at 10 GHz, full mode, port 1 to port 2"

[[spec]]
name = "flat_fwd"
figure = "sp_full.flat_fwd_db"
max = 3
unit = "dB"
about = "largest |S21(f) - S21(10 GHz)| from 2 to 20 GHz"

[[spec]]
name = "nf_fwd_stretch"
figure = "noise.nf_fwd_db"
max = 4.5
unit = "dB"
stretch = true
about = "stretch noise figure at 10 GHz, forward"

[[spec]]
name = "drift_fwd"
figure = "drift.dev_fwd_db"
max = 1.5
unit = "dB"
corners = ["tt"]
at = {vdd = [2.3, 2.5], temp = [27, 105]}
about = "|S21 - S21 at 2.5 V and 27 C| at 10 GHz"

[[spec]]
name = "vce_limit"
figure = "vce.vce_max_v"
max = 1.5
unit = "V"
at = {vdd = 2.7}
about = "largest DC collector-emitter voltage of any cell HBT"

[[spec]]
name = "low_current_mismatch"
figure = "supply.ratio_max"
max = 0.55
samples = 3
about = "low-power current ratio under mismatch"

[[spec]]
name = "model_agreement"
figure = "model.s21_err_db"
max = 1.0
unit = "dB"
about = "|S21 model - S21 transistors| at 10 GHz"

[[spec]]
name = "op1db_stretch"
figure = "model.op1db_dbm"
min = 0
unit = "dBm"
stretch = true
about = "output 1 dB compression point at 10 GHz from the model"
