* Power-up of the transient testbenches: supplies ramp over 1 us, reset is released 5 us after both reach 1.71 V
.param t171 = {1u*1.71/min(vdd, vddd)}
.param t_release = {t171 + 5u}
Vdda_src vdda_src 0 pwl(0 0 1u {vdd})
Rdda vdda_src vdda 0.2
Vddd_src vddd_src 0 pwl(0 0 1u {vddd})
Rddd vddd_src vddd 0.2
Vssa vssa 0 0
Vssd vssd 0 0

* reset at the earliest allowed release
Vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release+200p} {vddd})
Rrst rst_src rst_n 100
