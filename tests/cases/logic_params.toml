# synthetic loop for the logic testbench: bands 6.5% apart, +-10% tanh tuning about vc_mid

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
reset_s = 2e-10
offset_s = 0.0

[filter]
r1_ohm = 11900.0
c1_f = 2.67e-11
c2_f = 1.78e-12
preset_tau_s = 6e-08

[ladder]
vc_lo = 0.54
vc_ml = 0.756
vc_mid = 0.846
vc_mh = 0.936
vc_hi = 1.152

[divider]
delay_s = 3e-10

[loop]
sampling_delay_s = 0.0

[oscillator.band0]
vctrl_v = [0.44, 0.522, 0.604, 0.686, 0.768, 0.85, 0.932, 1.014, 1.096, 1.178, 1.26]
frequency_hz = [379424349.0, 381165782.8, 384859461.5, 392110455.6, 404402870.4, 420839888.0, 437023495.0, 448803980.6, 455627912.9, 459069121.7, 460683443.8]

[oscillator.band1]
vctrl_v = [0.44, 0.522, 0.604, 0.686, 0.768, 0.85, 0.932, 1.014, 1.096, 1.178, 1.26]
frequency_hz = [404086931.7, 405941558.7, 409875326.5, 417597635.3, 430689057.0, 448194480.7, 465430022.1, 477976239.4, 485243727.2, 488908614.6, 490627867.6]

[oscillator.band2]
vctrl_v = [0.44, 0.522, 0.604, 0.686, 0.768, 0.85, 0.932, 1.014, 1.096, 1.178, 1.26]
frequency_hz = [430352582.2, 432327760.0, 436517222.7, 444741481.6, 458683845.7, 477327122.0, 495682973.6, 509044694.9, 516784569.5, 520687674.5, 522518679.0]

[oscillator.band3]
vctrl_v = [0.44, 0.522, 0.604, 0.686, 0.768, 0.85, 0.932, 1.014, 1.096, 1.178, 1.26]
frequency_hz = [458325500.1, 460429064.4, 464890842.1, 473649677.9, 488498295.7, 508353384.9, 527902366.9, 542132600.1, 550375566.5, 554532373.4, 556482393.2]

[oscillator.band4]
vctrl_v = [0.44, 0.522, 0.604, 0.686, 0.768, 0.85, 0.932, 1.014, 1.096, 1.178, 1.26]
frequency_hz = [488116657.6, 490356953.6, 495108746.9, 504436906.9, 520250684.9, 541396354.9, 562216020.7, 577371219.1, 586149978.3, 590576977.7, 592653748.7]

[oscillator.band5]
vctrl_v = [0.44, 0.522, 0.604, 0.686, 0.768, 0.85, 0.932, 1.014, 1.096, 1.178, 1.26]
frequency_hz = [519844240.3, 522230155.6, 527290815.4, 537225305.9, 554066979.4, 576587118.0, 598760062.1, 614900348.3, 624249726.9, 628964481.2, 631176242.4]

[oscillator.band6]
vctrl_v = [0.44, 0.522, 0.604, 0.686, 0.768, 0.85, 0.932, 1.014, 1.096, 1.178, 1.26]
frequency_hz = [553634115.9, 556175115.7, 561564718.4, 572144950.8, 590081333.1, 614065280.7, 637679466.1, 654868871.0, 664825959.2, 669847172.5, 672202698.2]

[oscillator.band7]
vctrl_v = [0.44, 0.522, 0.604, 0.686, 0.768, 0.85, 0.932, 1.014, 1.096, 1.178, 1.26]
frequency_hz = [589620333.5, 592326498.2, 598066425.1, 609334372.6, 628436619.7, 653979523.9, 679128631.4, 697435347.6, 708039646.5, 713387238.7, 715895873.5]

[oscillator.band8]
vctrl_v = [0.44, 0.522, 0.604, 0.686, 0.768, 0.85, 0.932, 1.014, 1.096, 1.178, 1.26]
frequency_hz = [627945655.1, 630827720.6, 636940742.8, 648941106.8, 669285000.0, 696488193.0, 723271992.4, 742768645.2, 754062223.5, 759757409.2, 762429105.3]

[oscillator.band9]
vctrl_v = [0.44, 0.522, 0.604, 0.686, 0.768, 0.85, 0.932, 1.014, 1.096, 1.178, 1.26]
frequency_hz = [668762122.7, 671831522.4, 678341891.0, 691122278.7, 712788525.0, 741759925.5, 770284671.9, 791048607.1, 803076268.1, 809141640.8, 811986997.2]

[oscillator.band10]
vctrl_v = [0.44, 0.522, 0.604, 0.686, 0.768, 0.85, 0.932, 1.014, 1.096, 1.178, 1.26]
frequency_hz = [712231660.7, 715500571.4, 722434114.0, 736045226.8, 759119779.1, 789974320.7, 820353175.6, 842466766.6, 855276225.5, 861735847.5, 864766152.0]

[oscillator.band11]
vctrl_v = [0.44, 0.522, 0.604, 0.686, 0.768, 0.85, 0.932, 1.014, 1.096, 1.178, 1.26]
frequency_hz = [758526718.7, 762008108.5, 769392331.4, 783888166.6, 808462564.8, 841322651.5, 873676132.0, 897227106.4, 910869180.1, 917748677.5, 920975951.9]

[oscillator.band12]
vctrl_v = [0.44, 0.522, 0.604, 0.686, 0.768, 0.85, 0.932, 1.014, 1.096, 1.178, 1.26]
frequency_hz = [807830955.4, 811538635.6, 819402832.9, 834840897.4, 861012631.5, 896008623.9, 930465080.6, 955546868.3, 970075676.9, 977402341.6, 980839388.7]

[oscillator.band13]
vctrl_v = [0.44, 0.522, 0.604, 0.686, 0.768, 0.85, 0.932, 1.014, 1.096, 1.178, 1.26]
frequency_hz = [860339967.5, 864288646.9, 872664017.1, 889105555.7, 916978452.5, 954249184.4, 990945310.8, 1017657414.8, 1033130595.8, 1040933493.8, 1044593949.0]

[oscillator.band14]
vctrl_v = [0.44, 0.522, 0.604, 0.686, 0.768, 0.85, 0.932, 1.014, 1.096, 1.178, 1.26]
frequency_hz = [916262065.4, 920467408.9, 929387178.2, 946897416.8, 976582052.0, 1016275381.4, 1055356756.0, 1083805146.7, 1100284084.6, 1108594170.9, 1112492555.7]

[oscillator.band15]
vctrl_v = [0.44, 0.522, 0.604, 0.686, 0.768, 0.85, 0.932, 1.014, 1.096, 1.178, 1.26]
frequency_hz = [975819099.6, 980297790.5, 989797344.7, 1008445748.9, 1040059885.3, 1082333281.2, 1123954945.2, 1154252481.3, 1171802550.1, 1180652792.0, 1184804571.8]
