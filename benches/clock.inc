* CLOCK
* A linear 0-100% ramp of 33.3 ps gives the 20 ps 20-80% edge. Track while CLKP is high.
* It starts in track, so the operating point has every follower on.
VCLKP clkp_s 0 PULSE(1.65 1.15 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
VCLKN clkn_s 0 PULSE(1.15 1.65 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
RCLKP clkp_s clkp 50
RCLKN clkn_s clkn 50
