* Sources of the whole-circuit benches: supply, reference, input sine, clock and enable
* Expects the parameters vdd, amplitude, fin, fclk and enable_at.

* Supply and reference ramped from zero with EN low, as at power-up
vsupply vdd 0 pwl(0 0 2u {vdd})
vref_source vref_src 0 pwl(0 0 2u 0.9)
rref vref_src vref 100
cref vref 0 10p

* Sine input through 10 kOhm per side, starting before EN so VALID sees it settled
vinp inp_src 0 sin(0.9 {amplitude/2} {fin} 0)
vinn inn_src 0 sin(0.9 {-amplitude/2} {fin} 0)
rsrcp inp_src inp 10k
rsrcn inn_src inn 10k

* Clock and enable with real edges
vclock clk_src 0 pulse(0 {vdd} 3u 2n 2n {0.5/fclk-2n} {1/fclk})
rclock clk_src clk_in 1k
cclock clk_in 0 20f
venable en_src 0 pwl(0 0 {enable_at} 0 {enable_at+5n} {vdd})
renable en_src en_in 1k
cenable en_in 0 20f

