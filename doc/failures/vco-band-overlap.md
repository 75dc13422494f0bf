# Top bands overlapped too little and Kvco peaked mid-window

The first ring starved through a 36 um standard-threshold nfet and a 2.45 um unit capacitor gave 15% overlap between bands 14 and 15 at tt and 566 MHz/V near 800 MHz. The frequency rose little near vc_lo, where the control device was barely on, so most of the tuning was packed into the middle of the window and the top band spanned only 17% of its frequency. The control device became a 16/0.35 lvt nfet beside a 3 um floor device, and the unit capacitor shrank to 2.1 um, which gives 37% overlap and 185 MHz/V at tt.
