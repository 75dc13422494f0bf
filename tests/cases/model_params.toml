# synthetic loop: S-shaped tuning curves f = fc (1 + 0.12 tanh((vctrl - 0.85) / 0.2)), fc = 380 MHz x 1.08^band

[supply]
vdda_v = 1.8

[reference]
frequency_hz = 100000000.0

[pump]
unit_up_a = 5e-06
unit_dn_a = 5e-06
idle_a = 0.0
zero_offset_s = 0.0
pulse_gain = 1.0

[detector]
reset_s = 1.5e-10
offset_s = 0.0

[filter]
r1_ohm = 11900.0
c1_f = 2.67e-11
c2_f = 1.78e-12
preset_tau_s = 4.5e-08

[ladder]
vc_lo = 0.54
vc_ml = 0.756
vc_mid = 0.846
vc_mh = 0.936
vc_hi = 1.152

[divider]
delay_s = 3e-10

[loop]
sampling_delay_s = 5e-09

[oscillator.band0]
vctrl_v = [0.49, 0.54, 0.756, 0.846, 0.936, 1.152, 1.202]
frequency_hz = [336825646.0, 338331382.0, 360018111.0, 379088122.0, 398482652.0, 421356421.0, 422978137.0]

[oscillator.band1]
vctrl_v = [0.49, 0.54, 0.756, 0.846, 0.936, 1.152, 1.202]
frequency_hz = [363771697.0, 365397892.0, 388819560.0, 409415171.0, 430361264.0, 455064934.0, 456816388.0]

[oscillator.band2]
vctrl_v = [0.49, 0.54, 0.756, 0.846, 0.936, 1.152, 1.202]
frequency_hz = [392873433.0, 394629724.0, 419925125.0, 442168385.0, 464790165.0, 491470129.0, 493361699.0]

[oscillator.band3]
vctrl_v = [0.49, 0.54, 0.756, 0.846, 0.936, 1.152, 1.202]
frequency_hz = [424303308.0, 426200101.0, 453519135.0, 477541856.0, 501973378.0, 530787739.0, 532830635.0]

[oscillator.band4]
vctrl_v = [0.49, 0.54, 0.756, 0.846, 0.936, 1.152, 1.202]
frequency_hz = [458247573.0, 460296110.0, 489800666.0, 515745204.0, 542131248.0, 573250759.0, 575457086.0]

[oscillator.band5]
vctrl_v = [0.49, 0.54, 0.756, 0.846, 0.936, 1.152, 1.202]
frequency_hz = [494907378.0, 497119798.0, 528984719.0, 557004821.0, 585501748.0, 619110819.0, 621493653.0]

[oscillator.band6]
vctrl_v = [0.49, 0.54, 0.756, 0.846, 0.936, 1.152, 1.202]
frequency_hz = [534499969.0, 536889382.0, 571303497.0, 601565206.0, 632341888.0, 668639685.0, 671213145.0]

[oscillator.band7]
vctrl_v = [0.49, 0.54, 0.756, 0.846, 0.936, 1.152, 1.202]
frequency_hz = [577259966.0, 579840533.0, 617007776.0, 649690423.0, 682929239.0, 722130860.0, 724910197.0]

[oscillator.band8]
vctrl_v = [0.49, 0.54, 0.756, 0.846, 0.936, 1.152, 1.202]
frequency_hz = [623440763.0, 626227775.0, 666368398.0, 701665657.0, 737563578.0, 779901328.0, 782903012.0]

[oscillator.band9]
vctrl_v = [0.49, 0.54, 0.756, 0.846, 0.936, 1.152, 1.202]
frequency_hz = [673316025.0, 676325997.0, 719677870.0, 757798909.0, 796568665.0, 842293435.0, 845535253.0]

[oscillator.band10]
vctrl_v = [0.49, 0.54, 0.756, 0.846, 0.936, 1.152, 1.202]
frequency_hz = [727181306.0, 730432077.0, 777252100.0, 818422822.0, 860294158.0, 909676909.0, 913178074.0]

[oscillator.band11]
vctrl_v = [0.49, 0.54, 0.756, 0.846, 0.936, 1.152, 1.202]
frequency_hz = [785355811.0, 788866643.0, 839432268.0, 883896648.0, 929117690.0, 982451062.0, 986232320.0]

[oscillator.band12]
vctrl_v = [0.49, 0.54, 0.756, 0.846, 0.936, 1.152, 1.202]
frequency_hz = [848184276.0, 851975975.0, 906586849.0, 954608379.0, 1003447106.0, 1061047147.0, 1065130905.0]

[oscillator.band13]
vctrl_v = [0.49, 0.54, 0.756, 0.846, 0.936, 1.152, 1.202]
frequency_hz = [916039018.0, 920134053.0, 979113797.0, 1030977050.0, 1083722874.0, 1145930919.0, 1150341378.0]

[oscillator.band14]
vctrl_v = [0.49, 0.54, 0.756, 0.846, 0.936, 1.152, 1.202]
frequency_hz = [989322139.0, 993744777.0, 1057442901.0, 1113455214.0, 1170420704.0, 1237605392.0, 1242368688.0]

[oscillator.band15]
vctrl_v = [0.49, 0.54, 0.756, 0.846, 0.936, 1.152, 1.202]
frequency_hz = [1068467911.0, 1073244359.0, 1142038333.0, 1202531631.0, 1264054360.0, 1336613824.0, 1341758183.0]
