* supply
vsupply vdd 0 {vdd}

* EN, rising at t_en and falling at t_off
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en+10n} {vdd} {t_off} {vdd} {t_off+10n} 0)
ren en_drive en 1k

* shunt inputs, INP driven by the deck
vinn inn_drive 0 0
rinn inn_drive inn 1k
rinp inp_drive inp 1k

* reference sink follows EN
iiref iref 0 pwl(0 0 {t_en} 0 {t_en+10n} 100n {t_off} 100n {t_off+10n} 0)
riref iref 0 1g
ciref iref 0 1p

* sampling load
coutp outp 0 2p
coutn outn 0 2p
