* Behavioural stand-in for lr_sc__staoi21_1 with a known hysteresis. At rest Y = VPWR s(-u), where s
* is the logistic function, u = (x - k (Y - VPWR/2)) / w, x = min(A1 - 0.6, A2 - 0.9), k = 0.1 and
* w = 5 mV. The curve folds where k VPWR s (1 - s) / w = 1. At VPWR = 1.8 V that gives s = 0.9714,
* Y = 1.7486 V and x = w ln(0.0286 / 0.9714) + k (1.7486 - 0.9) = 67.2 mV on the way up, and -67.2 mV
* on the way down by symmetry. Hand result: hysteresis 134.4 mV on either pin, midpoints 600 mV on A1
* and 900 mV on A2.
.subckt lr_sc__staoi21_1 A1 A2 B VGND VNB VPB VPWR Y
Cy Y VGND 1p
Bpull VGND Y i = 1m * (v(VPWR, VGND) / (1 + exp((min(v(A1, VGND) - 0.6, v(A2, VGND) - 0.9) - 0.1 * (v(Y, VGND) - v(VPWR, VGND) / 2)) / 0.005)) - v(Y, VGND))
.ends lr_sc__staoi21_1
