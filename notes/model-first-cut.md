# Model, first cut

## Supply term with the wrong sign

The first cut of model/ldo_model.py wrote the supply term as -(VDD - VDD0)/PSRR_dc with
PSRR_dc = 1/(dVOUT/dVDD), so a positive line sensitivity lowered VOUT as the supply rose. The
known-answer case in tests/test_ldo_model.py (loop line 1e-3, reference line 1e-4, 1.8 V to
1.95 V) read -0.177 mV where +0.177 mV was expected. The model now adds (VDD - VDD0) times
the summed sensitivity, and PSRR_dc keeps its sign, because the loop's own line at tt is
slightly negative (-0.18 mV over 1.6-1.95 V) while the reference's is positive. No bench
figure had used the term, since model_match is judged at the trim supply.

## Body-effect fit at slow, 70 C

The reference is fitted at 0, 27 and 70 C to VREF = VGS3 + VGS2(0) + gamma (sqrt(2phiF + VSB)
- sqrt(2phiF)). At every corner and temperature but one the fit holds VREF within 0.05 mV
over the 16 codes. At ss, 70 C the steps grow with the code (5.18 mV at code 0 to 5.73 mV at
code 14), which no square-root body term gives, and the fit leaves 1.38 mV at VREF
(about 2.5 mV at VOUT). The likely cause is junction and tree leakage into the taps near VMID,
which rises steeply with temperature. The row model_match is judged at 27 C, where the slow
fit leaves 0.007 mV. The temperature record (make records) carries this error at slow, 70 C,
and says so.

Run: `signoff sim signoff/orrtrimwake.toml model --corner tt,slow,fast`, extracted reference,
work tree on 595c57c.
