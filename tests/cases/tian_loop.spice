* Known loop for Tian's method: gain -1000 into a 10k/10k divider loaded by 1k
* The return ratio is 1000 x (10k || 1k) / (10k + 10k || 1k) = 83.333.
E1 out 0 fb_forward 0 -1000
Rin fb_forward 0 1k
R1 out fb_return 10k
R2 fb_return 0 10k
Vbreak fb_forward fb_return dc 0 ac 1
Iinject 0 fb_return dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
ac dec 1 10 100
let fb_return = v(fb_return)
let fb_forward = v(fb_forward)
wrdata ac_voltage.txt fb_return fb_forward
alter Vbreak acmag = 0
alter Iinject acmag = 1
ac dec 1 10 100
let i_break = i(Vbreak)
wrdata ac_current.txt i_break
.endc
.end
