pump bench: pfd and charge pump with the bias, at the lock point

* lock point of 985 MHz: band code, vctrl and the ring rail that the bias senses
.param slow = {vdd < 1.17}
.param fast = {vdd > 1.23}
.param code = {slow ? 22 : (fast ? 35 : 26)}
.param vlock = {slow ? 0.437 : (fast ? 0.665 : 0.492)}
.param vrail_lock = {slow ? 0.785 : (fast ? 0.74 : 0.755)}
.param c0 = {floor(code/1) - 2*floor(code/2)}
.param c1 = {floor(code/2) - 2*floor(code/4)}
.param c2 = {floor(code/4) - 2*floor(code/8)}
.param c3 = {floor(code/8) - 2*floor(code/16)}
.param c4 = {floor(code/16) - 2*floor(code/32)}
.param c5 = {floor(code/32) - 2*floor(code/64)}
.param c6 = {floor(code/64) - 2*floor(code/128)}

* supply and controls
vdd vdd 0 {vdd}
vss vss 0 0
vpll_level pll_level 0 0
vpll_start pll_start pll_level pwl(0 0 10n 0 10.1n {vdd})
rpll_en pll_start pll_en 1k
vcp_en cp_en_level 0 pwl(0 0 7973.0000n 0 7973.1000n {vdd})
rcp_en cp_en_level cp_en 1k

* pump code, the lock code and then the steps 8, 127 and 8
* The level of each bit is held by a dc source, so that the ac runs can set any code, and the steps
* are added by a source in series that is zero at the start.
vbit0 bit0_level 0 {vdd*c0}
vstep0 bit0_step bit0_level pwl(0 0 8540.5000n 0 8540.6000n {vdd*(0 - c0)} 8840.5000n {vdd*(0 - c0)} 8840.6000n {vdd*(1 - c0)} 9140.5000n {vdd*(1 - c0)} 9140.6000n {vdd*(0 - c0)})
ri0 bit0_step i0 1k
vbit1 bit1_level 0 {vdd*c1}
vstep1 bit1_step bit1_level pwl(0 0 8540.5000n 0 8540.6000n {vdd*(0 - c1)} 8840.5000n {vdd*(0 - c1)} 8840.6000n {vdd*(1 - c1)} 9140.5000n {vdd*(1 - c1)} 9140.6000n {vdd*(0 - c1)})
ri1 bit1_step i1 1k
vbit2 bit2_level 0 {vdd*c2}
vstep2 bit2_step bit2_level pwl(0 0 8540.5000n 0 8540.6000n {vdd*(0 - c2)} 8840.5000n {vdd*(0 - c2)} 8840.6000n {vdd*(1 - c2)} 9140.5000n {vdd*(1 - c2)} 9140.6000n {vdd*(0 - c2)})
ri2 bit2_step i2 1k
vbit3 bit3_level 0 {vdd*c3}
vstep3 bit3_step bit3_level pwl(0 0 8540.5000n 0 8540.6000n {vdd*(1 - c3)} 8840.5000n {vdd*(1 - c3)} 8840.6000n {vdd*(1 - c3)} 9140.5000n {vdd*(1 - c3)} 9140.6000n {vdd*(1 - c3)})
ri3 bit3_step i3 1k
vbit4 bit4_level 0 {vdd*c4}
vstep4 bit4_step bit4_level pwl(0 0 8540.5000n 0 8540.6000n {vdd*(0 - c4)} 8840.5000n {vdd*(0 - c4)} 8840.6000n {vdd*(1 - c4)} 9140.5000n {vdd*(1 - c4)} 9140.6000n {vdd*(0 - c4)})
ri4 bit4_step i4 1k
vbit5 bit5_level 0 {vdd*c5}
vstep5 bit5_step bit5_level pwl(0 0 8540.5000n 0 8540.6000n {vdd*(0 - c5)} 8840.5000n {vdd*(0 - c5)} 8840.6000n {vdd*(1 - c5)} 9140.5000n {vdd*(1 - c5)} 9140.6000n {vdd*(0 - c5)})
ri5 bit5_step i5 1k
vbit6 bit6_level 0 {vdd*c6}
vstep6 bit6_step bit6_level pwl(0 0 8540.5000n 0 8540.6000n {vdd*(0 - c6)} 8840.5000n {vdd*(0 - c6)} 8840.6000n {vdd*(1 - c6)} 9140.5000n {vdd*(1 - c6)} 9140.6000n {vdd*(0 - c6)})
ri6 bit6_step i6 1k

* reference for the bias, running throughout
vref ref_source 0 pulse(0 {vdd} 10.5n 100p 100p 12.4n 25n)
rref ref_source ref_gate 100
xref ref_clk ref_gate vdd vss sg13g2_buf_1

* pfd clocks
* The pfd's reference is a copy of the bias clock that stops after the up hold, so that dn can be
* held while the bias keeps running.
vpfd_ref pfd_ref_source 0 pwl(0 0 8010.5000n 0 8010.6000n {vdd} 8023.0000n {vdd} 8023.1000n 0 8035.5000n 0 8035.6000n {vdd} 8048.0000n {vdd} 8048.1000n 0 8060.5000n 0 8060.6000n {vdd} 8073.0000n {vdd} 8073.1000n 0 8085.5000n 0 8085.6000n {vdd} 8098.0000n {vdd} 8098.1000n 0 8110.5000n 0 8110.6000n {vdd} 8123.0000n {vdd} 8123.1000n 0 8135.5000n 0 8135.6000n {vdd} 8148.0000n {vdd} 8148.1000n 0 8160.5000n 0 8160.6000n {vdd} 8173.0000n {vdd} 8173.1000n 0 8185.5000n 0 8185.6000n {vdd} 8198.0000n {vdd} 8198.1000n 0 8210.5000n 0 8210.6000n {vdd} 8223.0000n {vdd} 8223.1000n 0)
rpfd_ref pfd_ref_source pfd_ref_gate 100
xpfd_ref pfd_ref pfd_ref_gate vdd vss sg13g2_buf_1
vdiv div_source 0 pwl(0 0 8010.5000n 0 8010.6000n {vdd} 8023.0000n {vdd} 8023.1000n 0 8035.5000n 0 8035.6000n {vdd} 8048.0000n {vdd} 8048.1000n 0 8060.0000n 0 8060.1000n {vdd} 8072.5000n {vdd} 8072.6000n 0 8085.2500n 0 8085.3500n {vdd} 8097.7500n {vdd} 8097.8500n 0 8110.5000n 0 8110.6000n {vdd} 8123.0000n {vdd} 8123.1000n 0 8135.7500n 0 8135.8500n {vdd} 8148.2500n {vdd} 8148.3500n 0 8161.0000n 0 8161.1000n {vdd} 8173.5000n {vdd} 8173.6000n 0 8185.5000n 0 8185.6000n {vdd} 8198.0000n {vdd} 8198.1000n 0 8360.5000n 0 8360.6000n {vdd} 8373.0000n {vdd} 8373.1000n 0 8385.5000n 0 8385.6000n {vdd} 8398.0000n {vdd} 8398.1000n 0)
rdiv div_source div_gate 100
xdiv div div_gate vdd vss sg13g2_buf_1

* bias, pfd and pump as at the top
xbias vdd vss ref_clk pll_en vrail ivtoi icpref_bias bias
vicpref icpref_bias icpref 0
xpfd vdd vss pfd_ref div cp_en up upb dn dnb pfd
xcp vdd vss up upb dn dnb cp_en icpref i0 i1 i2 i3 i4 i5 i6 cp_out pll_en cp
vcharge cp_out vctrl 0

* time step
* A comb of 10 ps corners around each swept edge holds the integration step there, where the
* pulses are resolved, and lets the bias start run at long steps.
vcomb comb 0 pwl(0 0 8009.7000n 0 8009.7100n 0 8009.7200n 0 8009.7300n 0 8009.7400n 0 8009.7500n 0 8009.7600n 0 8009.7700n 0 8009.7800n 0 8009.7900n 0 8009.8000n 0 8009.8100n 0 8009.8200n 0 8009.8300n 0 8009.8400n 0 8009.8500n 0 8009.8600n 0 8009.8700n 0 8009.8800n 0 8009.8900n 0 8009.9000n 0 8009.9100n 0 8009.9200n 0 8009.9300n 0 8009.9400n 0 8009.9500n 0 8009.9600n 0 8009.9700n 0 8009.9800n 0 8009.9900n 0 8010.0000n 0 8010.0100n 0 8010.0200n 0 8010.0300n 0 8010.0400n 0 8010.0500n 0 8010.0600n 0 8010.0700n 0 8010.0800n 0 8010.0900n 0 8010.1000n 0 8010.1100n 0 8010.1200n 0 8010.1300n 0 8010.1400n 0 8010.1500n 0 8010.1600n 0 8010.1700n 0 8010.1800n 0 8010.1900n 0 8010.2000n 0 8010.2100n 0 8010.2200n 0 8010.2300n 0 8010.2400n 0 8010.2500n 0 8010.2600n 0 8010.2700n 0 8010.2800n 0 8010.2900n 0 8010.3000n 0 8010.3100n 0 8010.3200n 0 8010.3300n 0 8010.3400n 0 8010.3500n 0 8010.3600n 0 8010.3700n 0 8010.3800n 0 8010.3900n 0 8010.4000n 0 8010.4100n 0 8010.4200n 0 8010.4300n 0 8010.4400n 0 8010.4500n 0 8010.4600n 0 8010.4700n 0 8010.4800n 0 8010.4900n 0 8010.5000n 0 8010.5100n 0 8010.5200n 0 8010.5300n 0 8010.5400n 0 8010.5500n 0 8010.5600n 0 8010.5700n 0 8010.5800n 0 8010.5900n 0 8010.6000n 0 8010.6100n 0 8010.6200n 0 8010.6300n 0 8010.6400n 0 8010.6500n 0 8010.6600n 0 8010.6700n 0 8010.6800n 0 8010.6900n 0 8010.7000n 0 8010.7100n 0 8010.7200n 0 8010.7300n 0 8010.7400n 0 8010.7500n 0 8010.7600n 0 8010.7700n 0 8010.7800n 0 8010.7900n 0 8010.8000n 0 8010.8100n 0 8010.8200n 0 8010.8300n 0 8010.8400n 0 8010.8500n 0 8010.8600n 0 8010.8700n 0 8010.8800n 0 8010.8900n 0 8010.9000n 0 8010.9100n 0 8010.9200n 0 8010.9300n 0 8010.9400n 0 8010.9500n 0 8010.9600n 0 8010.9700n 0 8010.9800n 0 8010.9900n 0 8011.0000n 0 8011.0100n 0 8011.0200n 0 8011.0300n 0 8011.0400n 0 8011.0500n 0 8011.0600n 0 8011.0700n 0 8011.0800n 0 8011.0900n 0 8011.1000n 0 8011.1100n 0 8011.1200n 0 8011.1300n 0 8011.1400n 0 8011.1500n 0 8011.1600n 0 8011.1700n 0 8011.1800n 0 8011.1900n 0 8011.2000n 0 8011.2100n 0 8011.2200n 0 8011.2300n 0 8011.2400n 0 8011.2500n 0 8011.2600n 0 8011.2700n 0 8011.2800n 0 8011.2900n 0 8011.3000n 0 8011.3100n 0 8011.3200n 0 8011.3300n 0 8011.3400n 0 8011.3500n 0 8011.3600n 0 8011.3700n 0 8011.3800n 0 8011.3900n 0 8011.4000n 0 8011.4100n 0 8011.4200n 0 8011.4300n 0 8011.4400n 0 8011.4500n 0 8011.4600n 0 8011.4700n 0 8011.4800n 0 8011.4900n 0 8011.5000n 0 8011.5100n 0 8011.5200n 0 8011.5300n 0 8011.5400n 0 8011.5500n 0 8011.5600n 0 8011.5700n 0 8011.5800n 0 8011.5900n 0 8011.6000n 0 8011.6100n 0 8011.6200n 0 8011.6300n 0 8011.6400n 0 8011.6500n 0 8011.6600n 0 8011.6700n 0 8011.6800n 0 8011.6900n 0 8011.7000n 0 8011.7100n 0 8011.7200n 0 8011.7300n 0 8011.7400n 0 8011.7500n 0 8011.7600n 0 8011.7700n 0 8011.7800n 0 8011.7900n 0 8011.8000n 0 8011.8100n 0 8011.8200n 0 8011.8300n 0 8011.8400n 0 8011.8500n 0 8011.8600n 0 8011.8700n 0 8011.8800n 0 8011.8900n 0 8011.9000n 0 8011.9100n 0 8011.9200n 0 8011.9300n 0 8011.9400n 0 8011.9500n 0 8011.9600n 0 8011.9700n 0 8011.9800n 0 8011.9900n 0 8012.0000n 0 8012.0100n 0 8012.0200n 0 8012.0300n 0 8012.0400n 0 8012.0500n 0 8012.0600n 0 8012.0700n 0 8012.0800n 0 8012.0900n 0 8034.7000n 0 8034.7100n 0 8034.7200n 0 8034.7300n 0 8034.7400n 0 8034.7500n 0 8034.7600n 0 8034.7700n 0 8034.7800n 0 8034.7900n 0 8034.8000n 0 8034.8100n 0 8034.8200n 0 8034.8300n 0 8034.8400n 0 8034.8500n 0 8034.8600n 0 8034.8700n 0 8034.8800n 0 8034.8900n 0 8034.9000n 0 8034.9100n 0 8034.9200n 0 8034.9300n 0 8034.9400n 0 8034.9500n 0 8034.9600n 0 8034.9700n 0 8034.9800n 0 8034.9900n 0 8035.0000n 0 8035.0100n 0 8035.0200n 0 8035.0300n 0 8035.0400n 0 8035.0500n 0 8035.0600n 0 8035.0700n 0 8035.0800n 0 8035.0900n 0 8035.1000n 0 8035.1100n 0 8035.1200n 0 8035.1300n 0 8035.1400n 0 8035.1500n 0 8035.1600n 0 8035.1700n 0 8035.1800n 0 8035.1900n 0 8035.2000n 0 8035.2100n 0 8035.2200n 0 8035.2300n 0 8035.2400n 0 8035.2500n 0 8035.2600n 0 8035.2700n 0 8035.2800n 0 8035.2900n 0 8035.3000n 0 8035.3100n 0 8035.3200n 0 8035.3300n 0 8035.3400n 0 8035.3500n 0 8035.3600n 0 8035.3700n 0 8035.3800n 0 8035.3900n 0 8035.4000n 0 8035.4100n 0 8035.4200n 0 8035.4300n 0 8035.4400n 0 8035.4500n 0 8035.4600n 0 8035.4700n 0 8035.4800n 0 8035.4900n 0 8035.5000n 0 8035.5100n 0 8035.5200n 0 8035.5300n 0 8035.5400n 0 8035.5500n 0 8035.5600n 0 8035.5700n 0 8035.5800n 0 8035.5900n 0 8035.6000n 0 8035.6100n 0 8035.6200n 0 8035.6300n 0 8035.6400n 0 8035.6500n 0 8035.6600n 0 8035.6700n 0 8035.6800n 0 8035.6900n 0 8035.7000n 0 8035.7100n 0 8035.7200n 0 8035.7300n 0 8035.7400n 0 8035.7500n 0 8035.7600n 0 8035.7700n 0 8035.7800n 0 8035.7900n 0 8035.8000n 0 8035.8100n 0 8035.8200n 0 8035.8300n 0 8035.8400n 0 8035.8500n 0 8035.8600n 0 8035.8700n 0 8035.8800n 0 8035.8900n 0 8035.9000n 0 8035.9100n 0 8035.9200n 0 8035.9300n 0 8035.9400n 0 8035.9500n 0 8035.9600n 0 8035.9700n 0 8035.9800n 0 8035.9900n 0 8036.0000n 0 8036.0100n 0 8036.0200n 0 8036.0300n 0 8036.0400n 0 8036.0500n 0 8036.0600n 0 8036.0700n 0 8036.0800n 0 8036.0900n 0 8036.1000n 0 8036.1100n 0 8036.1200n 0 8036.1300n 0 8036.1400n 0 8036.1500n 0 8036.1600n 0 8036.1700n 0 8036.1800n 0 8036.1900n 0 8036.2000n 0 8036.2100n 0 8036.2200n 0 8036.2300n 0 8036.2400n 0 8036.2500n 0 8036.2600n 0 8036.2700n 0 8036.2800n 0 8036.2900n 0 8036.3000n 0 8036.3100n 0 8036.3200n 0 8036.3300n 0 8036.3400n 0 8036.3500n 0 8036.3600n 0 8036.3700n 0 8036.3800n 0 8036.3900n 0 8036.4000n 0 8036.4100n 0 8036.4200n 0 8036.4300n 0 8036.4400n 0 8036.4500n 0 8036.4600n 0 8036.4700n 0 8036.4800n 0 8036.4900n 0 8036.5000n 0 8036.5100n 0 8036.5200n 0 8036.5300n 0 8036.5400n 0 8036.5500n 0 8036.5600n 0 8036.5700n 0 8036.5800n 0 8036.5900n 0 8036.6000n 0 8036.6100n 0 8036.6200n 0 8036.6300n 0 8036.6400n 0 8036.6500n 0 8036.6600n 0 8036.6700n 0 8036.6800n 0 8036.6900n 0 8036.7000n 0 8036.7100n 0 8036.7200n 0 8036.7300n 0 8036.7400n 0 8036.7500n 0 8036.7600n 0 8036.7700n 0 8036.7800n 0 8036.7900n 0 8036.8000n 0 8036.8100n 0 8036.8200n 0 8036.8300n 0 8036.8400n 0 8036.8500n 0 8036.8600n 0 8036.8700n 0 8036.8800n 0 8036.8900n 0 8036.9000n 0 8036.9100n 0 8036.9200n 0 8036.9300n 0 8036.9400n 0 8036.9500n 0 8036.9600n 0 8036.9700n 0 8036.9800n 0 8036.9900n 0 8037.0000n 0 8037.0100n 0 8037.0200n 0 8037.0300n 0 8037.0400n 0 8037.0500n 0 8037.0600n 0 8037.0700n 0 8037.0800n 0 8037.0900n 0 8059.7000n 0 8059.7100n 0 8059.7200n 0 8059.7300n 0 8059.7400n 0 8059.7500n 0 8059.7600n 0 8059.7700n 0 8059.7800n 0 8059.7900n 0 8059.8000n 0 8059.8100n 0 8059.8200n 0 8059.8300n 0 8059.8400n 0 8059.8500n 0 8059.8600n 0 8059.8700n 0 8059.8800n 0 8059.8900n 0 8059.9000n 0 8059.9100n 0 8059.9200n 0 8059.9300n 0 8059.9400n 0 8059.9500n 0 8059.9600n 0 8059.9700n 0 8059.9800n 0 8059.9900n 0 8060.0000n 0 8060.0100n 0 8060.0200n 0 8060.0300n 0 8060.0400n 0 8060.0500n 0 8060.0600n 0 8060.0700n 0 8060.0800n 0 8060.0900n 0 8060.1000n 0 8060.1100n 0 8060.1200n 0 8060.1300n 0 8060.1400n 0 8060.1500n 0 8060.1600n 0 8060.1700n 0 8060.1800n 0 8060.1900n 0 8060.2000n 0 8060.2100n 0 8060.2200n 0 8060.2300n 0 8060.2400n 0 8060.2500n 0 8060.2600n 0 8060.2700n 0 8060.2800n 0 8060.2900n 0 8060.3000n 0 8060.3100n 0 8060.3200n 0 8060.3300n 0 8060.3400n 0 8060.3500n 0 8060.3600n 0 8060.3700n 0 8060.3800n 0 8060.3900n 0 8060.4000n 0 8060.4100n 0 8060.4200n 0 8060.4300n 0 8060.4400n 0 8060.4500n 0 8060.4600n 0 8060.4700n 0 8060.4800n 0 8060.4900n 0 8060.5000n 0 8060.5100n 0 8060.5200n 0 8060.5300n 0 8060.5400n 0 8060.5500n 0 8060.5600n 0 8060.5700n 0 8060.5800n 0 8060.5900n 0 8060.6000n 0 8060.6100n 0 8060.6200n 0 8060.6300n 0 8060.6400n 0 8060.6500n 0 8060.6600n 0 8060.6700n 0 8060.6800n 0 8060.6900n 0 8060.7000n 0 8060.7100n 0 8060.7200n 0 8060.7300n 0 8060.7400n 0 8060.7500n 0 8060.7600n 0 8060.7700n 0 8060.7800n 0 8060.7900n 0 8060.8000n 0 8060.8100n 0 8060.8200n 0 8060.8300n 0 8060.8400n 0 8060.8500n 0 8060.8600n 0 8060.8700n 0 8060.8800n 0 8060.8900n 0 8060.9000n 0 8060.9100n 0 8060.9200n 0 8060.9300n 0 8060.9400n 0 8060.9500n 0 8060.9600n 0 8060.9700n 0 8060.9800n 0 8060.9900n 0 8061.0000n 0 8061.0100n 0 8061.0200n 0 8061.0300n 0 8061.0400n 0 8061.0500n 0 8061.0600n 0 8061.0700n 0 8061.0800n 0 8061.0900n 0 8061.1000n 0 8061.1100n 0 8061.1200n 0 8061.1300n 0 8061.1400n 0 8061.1500n 0 8061.1600n 0 8061.1700n 0 8061.1800n 0 8061.1900n 0 8061.2000n 0 8061.2100n 0 8061.2200n 0 8061.2300n 0 8061.2400n 0 8061.2500n 0 8061.2600n 0 8061.2700n 0 8061.2800n 0 8061.2900n 0 8061.3000n 0 8061.3100n 0 8061.3200n 0 8061.3300n 0 8061.3400n 0 8061.3500n 0 8061.3600n 0 8061.3700n 0 8061.3800n 0 8061.3900n 0 8061.4000n 0 8061.4100n 0 8061.4200n 0 8061.4300n 0 8061.4400n 0 8061.4500n 0 8061.4600n 0 8061.4700n 0 8061.4800n 0 8061.4900n 0 8061.5000n 0 8061.5100n 0 8061.5200n 0 8061.5300n 0 8061.5400n 0 8061.5500n 0 8061.5600n 0 8061.5700n 0 8061.5800n 0 8061.5900n 0 8061.6000n 0 8061.6100n 0 8061.6200n 0 8061.6300n 0 8061.6400n 0 8061.6500n 0 8061.6600n 0 8061.6700n 0 8061.6800n 0 8061.6900n 0 8061.7000n 0 8061.7100n 0 8061.7200n 0 8061.7300n 0 8061.7400n 0 8061.7500n 0 8061.7600n 0 8061.7700n 0 8061.7800n 0 8061.7900n 0 8061.8000n 0 8061.8100n 0 8061.8200n 0 8061.8300n 0 8061.8400n 0 8061.8500n 0 8061.8600n 0 8061.8700n 0 8061.8800n 0 8061.8900n 0 8061.9000n 0 8061.9100n 0 8061.9200n 0 8061.9300n 0 8061.9400n 0 8061.9500n 0 8061.9600n 0 8061.9700n 0 8061.9800n 0 8061.9900n 0 8062.0000n 0 8062.0100n 0 8062.0200n 0 8062.0300n 0 8062.0400n 0 8062.0500n 0 8062.0600n 0 8062.0700n 0 8062.0800n 0 8062.0900n 0 8084.7000n 0 8084.7100n 0 8084.7200n 0 8084.7300n 0 8084.7400n 0 8084.7500n 0 8084.7600n 0 8084.7700n 0 8084.7800n 0 8084.7900n 0 8084.8000n 0 8084.8100n 0 8084.8200n 0 8084.8300n 0 8084.8400n 0 8084.8500n 0 8084.8600n 0 8084.8700n 0 8084.8800n 0 8084.8900n 0 8084.9000n 0 8084.9100n 0 8084.9200n 0 8084.9300n 0 8084.9400n 0 8084.9500n 0 8084.9600n 0 8084.9700n 0 8084.9800n 0 8084.9900n 0 8085.0000n 0 8085.0100n 0 8085.0200n 0 8085.0300n 0 8085.0400n 0 8085.0500n 0 8085.0600n 0 8085.0700n 0 8085.0800n 0 8085.0900n 0 8085.1000n 0 8085.1100n 0 8085.1200n 0 8085.1300n 0 8085.1400n 0 8085.1500n 0 8085.1600n 0 8085.1700n 0 8085.1800n 0 8085.1900n 0 8085.2000n 0 8085.2100n 0 8085.2200n 0 8085.2300n 0 8085.2400n 0 8085.2500n 0 8085.2600n 0 8085.2700n 0 8085.2800n 0 8085.2900n 0 8085.3000n 0 8085.3100n 0 8085.3200n 0 8085.3300n 0 8085.3400n 0 8085.3500n 0 8085.3600n 0 8085.3700n 0 8085.3800n 0 8085.3900n 0 8085.4000n 0 8085.4100n 0 8085.4200n 0 8085.4300n 0 8085.4400n 0 8085.4500n 0 8085.4600n 0 8085.4700n 0 8085.4800n 0 8085.4900n 0 8085.5000n 0 8085.5100n 0 8085.5200n 0 8085.5300n 0 8085.5400n 0 8085.5500n 0 8085.5600n 0 8085.5700n 0 8085.5800n 0 8085.5900n 0 8085.6000n 0 8085.6100n 0 8085.6200n 0 8085.6300n 0 8085.6400n 0 8085.6500n 0 8085.6600n 0 8085.6700n 0 8085.6800n 0 8085.6900n 0 8085.7000n 0 8085.7100n 0 8085.7200n 0 8085.7300n 0 8085.7400n 0 8085.7500n 0 8085.7600n 0 8085.7700n 0 8085.7800n 0 8085.7900n 0 8085.8000n 0 8085.8100n 0 8085.8200n 0 8085.8300n 0 8085.8400n 0 8085.8500n 0 8085.8600n 0 8085.8700n 0 8085.8800n 0 8085.8900n 0 8085.9000n 0 8085.9100n 0 8085.9200n 0 8085.9300n 0 8085.9400n 0 8085.9500n 0 8085.9600n 0 8085.9700n 0 8085.9800n 0 8085.9900n 0 8086.0000n 0 8086.0100n 0 8086.0200n 0 8086.0300n 0 8086.0400n 0 8086.0500n 0 8086.0600n 0 8086.0700n 0 8086.0800n 0 8086.0900n 0 8086.1000n 0 8086.1100n 0 8086.1200n 0 8086.1300n 0 8086.1400n 0 8086.1500n 0 8086.1600n 0 8086.1700n 0 8086.1800n 0 8086.1900n 0 8086.2000n 0 8086.2100n 0 8086.2200n 0 8086.2300n 0 8086.2400n 0 8086.2500n 0 8086.2600n 0 8086.2700n 0 8086.2800n 0 8086.2900n 0 8086.3000n 0 8086.3100n 0 8086.3200n 0 8086.3300n 0 8086.3400n 0 8086.3500n 0 8086.3600n 0 8086.3700n 0 8086.3800n 0 8086.3900n 0 8086.4000n 0 8086.4100n 0 8086.4200n 0 8086.4300n 0 8086.4400n 0 8086.4500n 0 8086.4600n 0 8086.4700n 0 8086.4800n 0 8086.4900n 0 8086.5000n 0 8086.5100n 0 8086.5200n 0 8086.5300n 0 8086.5400n 0 8086.5500n 0 8086.5600n 0 8086.5700n 0 8086.5800n 0 8086.5900n 0 8086.6000n 0 8086.6100n 0 8086.6200n 0 8086.6300n 0 8086.6400n 0 8086.6500n 0 8086.6600n 0 8086.6700n 0 8086.6800n 0 8086.6900n 0 8086.7000n 0 8086.7100n 0 8086.7200n 0 8086.7300n 0 8086.7400n 0 8086.7500n 0 8086.7600n 0 8086.7700n 0 8086.7800n 0 8086.7900n 0 8086.8000n 0 8086.8100n 0 8086.8200n 0 8086.8300n 0 8086.8400n 0 8086.8500n 0 8086.8600n 0 8086.8700n 0 8086.8800n 0 8086.8900n 0 8086.9000n 0 8086.9100n 0 8086.9200n 0 8086.9300n 0 8086.9400n 0 8086.9500n 0 8086.9600n 0 8086.9700n 0 8086.9800n 0 8086.9900n 0 8087.0000n 0 8087.0100n 0 8087.0200n 0 8087.0300n 0 8087.0400n 0 8087.0500n 0 8087.0600n 0 8087.0700n 0 8087.0800n 0 8087.0900n 0 8109.7000n 0 8109.7100n 0 8109.7200n 0 8109.7300n 0 8109.7400n 0 8109.7500n 0 8109.7600n 0 8109.7700n 0 8109.7800n 0 8109.7900n 0 8109.8000n 0 8109.8100n 0 8109.8200n 0 8109.8300n 0 8109.8400n 0 8109.8500n 0 8109.8600n 0 8109.8700n 0 8109.8800n 0 8109.8900n 0 8109.9000n 0 8109.9100n 0 8109.9200n 0 8109.9300n 0 8109.9400n 0 8109.9500n 0 8109.9600n 0 8109.9700n 0 8109.9800n 0 8109.9900n 0 8110.0000n 0 8110.0100n 0 8110.0200n 0 8110.0300n 0 8110.0400n 0 8110.0500n 0 8110.0600n 0 8110.0700n 0 8110.0800n 0 8110.0900n 0 8110.1000n 0 8110.1100n 0 8110.1200n 0 8110.1300n 0 8110.1400n 0 8110.1500n 0 8110.1600n 0 8110.1700n 0 8110.1800n 0 8110.1900n 0 8110.2000n 0 8110.2100n 0 8110.2200n 0 8110.2300n 0 8110.2400n 0 8110.2500n 0 8110.2600n 0 8110.2700n 0 8110.2800n 0 8110.2900n 0 8110.3000n 0 8110.3100n 0 8110.3200n 0 8110.3300n 0 8110.3400n 0 8110.3500n 0 8110.3600n 0 8110.3700n 0 8110.3800n 0 8110.3900n 0 8110.4000n 0 8110.4100n 0 8110.4200n 0 8110.4300n 0 8110.4400n 0 8110.4500n 0 8110.4600n 0 8110.4700n 0 8110.4800n 0 8110.4900n 0 8110.5000n 0 8110.5100n 0 8110.5200n 0 8110.5300n 0 8110.5400n 0 8110.5500n 0 8110.5600n 0 8110.5700n 0 8110.5800n 0 8110.5900n 0 8110.6000n 0 8110.6100n 0 8110.6200n 0 8110.6300n 0 8110.6400n 0 8110.6500n 0 8110.6600n 0 8110.6700n 0 8110.6800n 0 8110.6900n 0 8110.7000n 0 8110.7100n 0 8110.7200n 0 8110.7300n 0 8110.7400n 0 8110.7500n 0 8110.7600n 0 8110.7700n 0 8110.7800n 0 8110.7900n 0 8110.8000n 0 8110.8100n 0 8110.8200n 0 8110.8300n 0 8110.8400n 0 8110.8500n 0 8110.8600n 0 8110.8700n 0 8110.8800n 0 8110.8900n 0 8110.9000n 0 8110.9100n 0 8110.9200n 0 8110.9300n 0 8110.9400n 0 8110.9500n 0 8110.9600n 0 8110.9700n 0 8110.9800n 0 8110.9900n 0 8111.0000n 0 8111.0100n 0 8111.0200n 0 8111.0300n 0 8111.0400n 0 8111.0500n 0 8111.0600n 0 8111.0700n 0 8111.0800n 0 8111.0900n 0 8111.1000n 0 8111.1100n 0 8111.1200n 0 8111.1300n 0 8111.1400n 0 8111.1500n 0 8111.1600n 0 8111.1700n 0 8111.1800n 0 8111.1900n 0 8111.2000n 0 8111.2100n 0 8111.2200n 0 8111.2300n 0 8111.2400n 0 8111.2500n 0 8111.2600n 0 8111.2700n 0 8111.2800n 0 8111.2900n 0 8111.3000n 0 8111.3100n 0 8111.3200n 0 8111.3300n 0 8111.3400n 0 8111.3500n 0 8111.3600n 0 8111.3700n 0 8111.3800n 0 8111.3900n 0 8111.4000n 0 8111.4100n 0 8111.4200n 0 8111.4300n 0 8111.4400n 0 8111.4500n 0 8111.4600n 0 8111.4700n 0 8111.4800n 0 8111.4900n 0 8111.5000n 0 8111.5100n 0 8111.5200n 0 8111.5300n 0 8111.5400n 0 8111.5500n 0 8111.5600n 0 8111.5700n 0 8111.5800n 0 8111.5900n 0 8111.6000n 0 8111.6100n 0 8111.6200n 0 8111.6300n 0 8111.6400n 0 8111.6500n 0 8111.6600n 0 8111.6700n 0 8111.6800n 0 8111.6900n 0 8111.7000n 0 8111.7100n 0 8111.7200n 0 8111.7300n 0 8111.7400n 0 8111.7500n 0 8111.7600n 0 8111.7700n 0 8111.7800n 0 8111.7900n 0 8111.8000n 0 8111.8100n 0 8111.8200n 0 8111.8300n 0 8111.8400n 0 8111.8500n 0 8111.8600n 0 8111.8700n 0 8111.8800n 0 8111.8900n 0 8111.9000n 0 8111.9100n 0 8111.9200n 0 8111.9300n 0 8111.9400n 0 8111.9500n 0 8111.9600n 0 8111.9700n 0 8111.9800n 0 8111.9900n 0 8112.0000n 0 8112.0100n 0 8112.0200n 0 8112.0300n 0 8112.0400n 0 8112.0500n 0 8112.0600n 0 8112.0700n 0 8112.0800n 0 8112.0900n 0 8134.7000n 0 8134.7100n 0 8134.7200n 0 8134.7300n 0 8134.7400n 0 8134.7500n 0 8134.7600n 0 8134.7700n 0 8134.7800n 0 8134.7900n 0 8134.8000n 0 8134.8100n 0 8134.8200n 0 8134.8300n 0 8134.8400n 0 8134.8500n 0 8134.8600n 0 8134.8700n 0 8134.8800n 0 8134.8900n 0 8134.9000n 0 8134.9100n 0 8134.9200n 0 8134.9300n 0 8134.9400n 0 8134.9500n 0 8134.9600n 0 8134.9700n 0 8134.9800n 0 8134.9900n 0 8135.0000n 0 8135.0100n 0 8135.0200n 0 8135.0300n 0 8135.0400n 0 8135.0500n 0 8135.0600n 0 8135.0700n 0 8135.0800n 0 8135.0900n 0 8135.1000n 0 8135.1100n 0 8135.1200n 0 8135.1300n 0 8135.1400n 0 8135.1500n 0 8135.1600n 0 8135.1700n 0 8135.1800n 0 8135.1900n 0 8135.2000n 0 8135.2100n 0 8135.2200n 0 8135.2300n 0 8135.2400n 0 8135.2500n 0 8135.2600n 0 8135.2700n 0 8135.2800n 0 8135.2900n 0 8135.3000n 0 8135.3100n 0 8135.3200n 0 8135.3300n 0 8135.3400n 0 8135.3500n 0 8135.3600n 0 8135.3700n 0 8135.3800n 0 8135.3900n 0 8135.4000n 0 8135.4100n 0 8135.4200n 0 8135.4300n 0 8135.4400n 0 8135.4500n 0 8135.4600n 0 8135.4700n 0 8135.4800n 0 8135.4900n 0 8135.5000n 0 8135.5100n 0 8135.5200n 0 8135.5300n 0 8135.5400n 0 8135.5500n 0 8135.5600n 0 8135.5700n 0 8135.5800n 0 8135.5900n 0 8135.6000n 0 8135.6100n 0 8135.6200n 0 8135.6300n 0 8135.6400n 0 8135.6500n 0 8135.6600n 0 8135.6700n 0 8135.6800n 0 8135.6900n 0 8135.7000n 0 8135.7100n 0 8135.7200n 0 8135.7300n 0 8135.7400n 0 8135.7500n 0 8135.7600n 0 8135.7700n 0 8135.7800n 0 8135.7900n 0 8135.8000n 0 8135.8100n 0 8135.8200n 0 8135.8300n 0 8135.8400n 0 8135.8500n 0 8135.8600n 0 8135.8700n 0 8135.8800n 0 8135.8900n 0 8135.9000n 0 8135.9100n 0 8135.9200n 0 8135.9300n 0 8135.9400n 0 8135.9500n 0 8135.9600n 0 8135.9700n 0 8135.9800n 0 8135.9900n 0 8136.0000n 0 8136.0100n 0 8136.0200n 0 8136.0300n 0 8136.0400n 0 8136.0500n 0 8136.0600n 0 8136.0700n 0 8136.0800n 0 8136.0900n 0 8136.1000n 0 8136.1100n 0 8136.1200n 0 8136.1300n 0 8136.1400n 0 8136.1500n 0 8136.1600n 0 8136.1700n 0 8136.1800n 0 8136.1900n 0 8136.2000n 0 8136.2100n 0 8136.2200n 0 8136.2300n 0 8136.2400n 0 8136.2500n 0 8136.2600n 0 8136.2700n 0 8136.2800n 0 8136.2900n 0 8136.3000n 0 8136.3100n 0 8136.3200n 0 8136.3300n 0 8136.3400n 0 8136.3500n 0 8136.3600n 0 8136.3700n 0 8136.3800n 0 8136.3900n 0 8136.4000n 0 8136.4100n 0 8136.4200n 0 8136.4300n 0 8136.4400n 0 8136.4500n 0 8136.4600n 0 8136.4700n 0 8136.4800n 0 8136.4900n 0 8136.5000n 0 8136.5100n 0 8136.5200n 0 8136.5300n 0 8136.5400n 0 8136.5500n 0 8136.5600n 0 8136.5700n 0 8136.5800n 0 8136.5900n 0 8136.6000n 0 8136.6100n 0 8136.6200n 0 8136.6300n 0 8136.6400n 0 8136.6500n 0 8136.6600n 0 8136.6700n 0 8136.6800n 0 8136.6900n 0 8136.7000n 0 8136.7100n 0 8136.7200n 0 8136.7300n 0 8136.7400n 0 8136.7500n 0 8136.7600n 0 8136.7700n 0 8136.7800n 0 8136.7900n 0 8136.8000n 0 8136.8100n 0 8136.8200n 0 8136.8300n 0 8136.8400n 0 8136.8500n 0 8136.8600n 0 8136.8700n 0 8136.8800n 0 8136.8900n 0 8136.9000n 0 8136.9100n 0 8136.9200n 0 8136.9300n 0 8136.9400n 0 8136.9500n 0 8136.9600n 0 8136.9700n 0 8136.9800n 0 8136.9900n 0 8137.0000n 0 8137.0100n 0 8137.0200n 0 8137.0300n 0 8137.0400n 0 8137.0500n 0 8137.0600n 0 8137.0700n 0 8137.0800n 0 8137.0900n 0 8159.7000n 0 8159.7100n 0 8159.7200n 0 8159.7300n 0 8159.7400n 0 8159.7500n 0 8159.7600n 0 8159.7700n 0 8159.7800n 0 8159.7900n 0 8159.8000n 0 8159.8100n 0 8159.8200n 0 8159.8300n 0 8159.8400n 0 8159.8500n 0 8159.8600n 0 8159.8700n 0 8159.8800n 0 8159.8900n 0 8159.9000n 0 8159.9100n 0 8159.9200n 0 8159.9300n 0 8159.9400n 0 8159.9500n 0 8159.9600n 0 8159.9700n 0 8159.9800n 0 8159.9900n 0 8160.0000n 0 8160.0100n 0 8160.0200n 0 8160.0300n 0 8160.0400n 0 8160.0500n 0 8160.0600n 0 8160.0700n 0 8160.0800n 0 8160.0900n 0 8160.1000n 0 8160.1100n 0 8160.1200n 0 8160.1300n 0 8160.1400n 0 8160.1500n 0 8160.1600n 0 8160.1700n 0 8160.1800n 0 8160.1900n 0 8160.2000n 0 8160.2100n 0 8160.2200n 0 8160.2300n 0 8160.2400n 0 8160.2500n 0 8160.2600n 0 8160.2700n 0 8160.2800n 0 8160.2900n 0 8160.3000n 0 8160.3100n 0 8160.3200n 0 8160.3300n 0 8160.3400n 0 8160.3500n 0 8160.3600n 0 8160.3700n 0 8160.3800n 0 8160.3900n 0 8160.4000n 0 8160.4100n 0 8160.4200n 0 8160.4300n 0 8160.4400n 0 8160.4500n 0 8160.4600n 0 8160.4700n 0 8160.4800n 0 8160.4900n 0 8160.5000n 0 8160.5100n 0 8160.5200n 0 8160.5300n 0 8160.5400n 0 8160.5500n 0 8160.5600n 0 8160.5700n 0 8160.5800n 0 8160.5900n 0 8160.6000n 0 8160.6100n 0 8160.6200n 0 8160.6300n 0 8160.6400n 0 8160.6500n 0 8160.6600n 0 8160.6700n 0 8160.6800n 0 8160.6900n 0 8160.7000n 0 8160.7100n 0 8160.7200n 0 8160.7300n 0 8160.7400n 0 8160.7500n 0 8160.7600n 0 8160.7700n 0 8160.7800n 0 8160.7900n 0 8160.8000n 0 8160.8100n 0 8160.8200n 0 8160.8300n 0 8160.8400n 0 8160.8500n 0 8160.8600n 0 8160.8700n 0 8160.8800n 0 8160.8900n 0 8160.9000n 0 8160.9100n 0 8160.9200n 0 8160.9300n 0 8160.9400n 0 8160.9500n 0 8160.9600n 0 8160.9700n 0 8160.9800n 0 8160.9900n 0 8161.0000n 0 8161.0100n 0 8161.0200n 0 8161.0300n 0 8161.0400n 0 8161.0500n 0 8161.0600n 0 8161.0700n 0 8161.0800n 0 8161.0900n 0 8161.1000n 0 8161.1100n 0 8161.1200n 0 8161.1300n 0 8161.1400n 0 8161.1500n 0 8161.1600n 0 8161.1700n 0 8161.1800n 0 8161.1900n 0 8161.2000n 0 8161.2100n 0 8161.2200n 0 8161.2300n 0 8161.2400n 0 8161.2500n 0 8161.2600n 0 8161.2700n 0 8161.2800n 0 8161.2900n 0 8161.3000n 0 8161.3100n 0 8161.3200n 0 8161.3300n 0 8161.3400n 0 8161.3500n 0 8161.3600n 0 8161.3700n 0 8161.3800n 0 8161.3900n 0 8161.4000n 0 8161.4100n 0 8161.4200n 0 8161.4300n 0 8161.4400n 0 8161.4500n 0 8161.4600n 0 8161.4700n 0 8161.4800n 0 8161.4900n 0 8161.5000n 0 8161.5100n 0 8161.5200n 0 8161.5300n 0 8161.5400n 0 8161.5500n 0 8161.5600n 0 8161.5700n 0 8161.5800n 0 8161.5900n 0 8161.6000n 0 8161.6100n 0 8161.6200n 0 8161.6300n 0 8161.6400n 0 8161.6500n 0 8161.6600n 0 8161.6700n 0 8161.6800n 0 8161.6900n 0 8161.7000n 0 8161.7100n 0 8161.7200n 0 8161.7300n 0 8161.7400n 0 8161.7500n 0 8161.7600n 0 8161.7700n 0 8161.7800n 0 8161.7900n 0 8161.8000n 0 8161.8100n 0 8161.8200n 0 8161.8300n 0 8161.8400n 0 8161.8500n 0 8161.8600n 0 8161.8700n 0 8161.8800n 0 8161.8900n 0 8161.9000n 0 8161.9100n 0 8161.9200n 0 8161.9300n 0 8161.9400n 0 8161.9500n 0 8161.9600n 0 8161.9700n 0 8161.9800n 0 8161.9900n 0 8162.0000n 0 8162.0100n 0 8162.0200n 0 8162.0300n 0 8162.0400n 0 8162.0500n 0 8162.0600n 0 8162.0700n 0 8162.0800n 0 8162.0900n 0 8184.7000n 0 8184.7100n 0 8184.7200n 0 8184.7300n 0 8184.7400n 0 8184.7500n 0 8184.7600n 0 8184.7700n 0 8184.7800n 0 8184.7900n 0 8184.8000n 0 8184.8100n 0 8184.8200n 0 8184.8300n 0 8184.8400n 0 8184.8500n 0 8184.8600n 0 8184.8700n 0 8184.8800n 0 8184.8900n 0 8184.9000n 0 8184.9100n 0 8184.9200n 0 8184.9300n 0 8184.9400n 0 8184.9500n 0 8184.9600n 0 8184.9700n 0 8184.9800n 0 8184.9900n 0 8185.0000n 0 8185.0100n 0 8185.0200n 0 8185.0300n 0 8185.0400n 0 8185.0500n 0 8185.0600n 0 8185.0700n 0 8185.0800n 0 8185.0900n 0 8185.1000n 0 8185.1100n 0 8185.1200n 0 8185.1300n 0 8185.1400n 0 8185.1500n 0 8185.1600n 0 8185.1700n 0 8185.1800n 0 8185.1900n 0 8185.2000n 0 8185.2100n 0 8185.2200n 0 8185.2300n 0 8185.2400n 0 8185.2500n 0 8185.2600n 0 8185.2700n 0 8185.2800n 0 8185.2900n 0 8185.3000n 0 8185.3100n 0 8185.3200n 0 8185.3300n 0 8185.3400n 0 8185.3500n 0 8185.3600n 0 8185.3700n 0 8185.3800n 0 8185.3900n 0 8185.4000n 0 8185.4100n 0 8185.4200n 0 8185.4300n 0 8185.4400n 0 8185.4500n 0 8185.4600n 0 8185.4700n 0 8185.4800n 0 8185.4900n 0 8185.5000n 0 8185.5100n 0 8185.5200n 0 8185.5300n 0 8185.5400n 0 8185.5500n 0 8185.5600n 0 8185.5700n 0 8185.5800n 0 8185.5900n 0 8185.6000n 0 8185.6100n 0 8185.6200n 0 8185.6300n 0 8185.6400n 0 8185.6500n 0 8185.6600n 0 8185.6700n 0 8185.6800n 0 8185.6900n 0 8185.7000n 0 8185.7100n 0 8185.7200n 0 8185.7300n 0 8185.7400n 0 8185.7500n 0 8185.7600n 0 8185.7700n 0 8185.7800n 0 8185.7900n 0 8185.8000n 0 8185.8100n 0 8185.8200n 0 8185.8300n 0 8185.8400n 0 8185.8500n 0 8185.8600n 0 8185.8700n 0 8185.8800n 0 8185.8900n 0 8185.9000n 0 8185.9100n 0 8185.9200n 0 8185.9300n 0 8185.9400n 0 8185.9500n 0 8185.9600n 0 8185.9700n 0 8185.9800n 0 8185.9900n 0 8186.0000n 0 8186.0100n 0 8186.0200n 0 8186.0300n 0 8186.0400n 0 8186.0500n 0 8186.0600n 0 8186.0700n 0 8186.0800n 0 8186.0900n 0 8186.1000n 0 8186.1100n 0 8186.1200n 0 8186.1300n 0 8186.1400n 0 8186.1500n 0 8186.1600n 0 8186.1700n 0 8186.1800n 0 8186.1900n 0 8186.2000n 0 8186.2100n 0 8186.2200n 0 8186.2300n 0 8186.2400n 0 8186.2500n 0 8186.2600n 0 8186.2700n 0 8186.2800n 0 8186.2900n 0 8186.3000n 0 8186.3100n 0 8186.3200n 0 8186.3300n 0 8186.3400n 0 8186.3500n 0 8186.3600n 0 8186.3700n 0 8186.3800n 0 8186.3900n 0 8186.4000n 0 8186.4100n 0 8186.4200n 0 8186.4300n 0 8186.4400n 0 8186.4500n 0 8186.4600n 0 8186.4700n 0 8186.4800n 0 8186.4900n 0 8186.5000n 0 8186.5100n 0 8186.5200n 0 8186.5300n 0 8186.5400n 0 8186.5500n 0 8186.5600n 0 8186.5700n 0 8186.5800n 0 8186.5900n 0 8186.6000n 0 8186.6100n 0 8186.6200n 0 8186.6300n 0 8186.6400n 0 8186.6500n 0 8186.6600n 0 8186.6700n 0 8186.6800n 0 8186.6900n 0 8186.7000n 0 8186.7100n 0 8186.7200n 0 8186.7300n 0 8186.7400n 0 8186.7500n 0 8186.7600n 0 8186.7700n 0 8186.7800n 0 8186.7900n 0 8186.8000n 0 8186.8100n 0 8186.8200n 0 8186.8300n 0 8186.8400n 0 8186.8500n 0 8186.8600n 0 8186.8700n 0 8186.8800n 0 8186.8900n 0 8186.9000n 0 8186.9100n 0 8186.9200n 0 8186.9300n 0 8186.9400n 0 8186.9500n 0 8186.9600n 0 8186.9700n 0 8186.9800n 0 8186.9900n 0 8187.0000n 0 8187.0100n 0 8187.0200n 0 8187.0300n 0 8187.0400n 0 8187.0500n 0 8187.0600n 0 8187.0700n 0 8187.0800n 0 8187.0900n 0)
rcomb comb 0 1meg

* loads
* vrail is sensed on a gate only, so a source through 1 kohm stands in for the ring's rail.
vrail rail_source 0 {vrail_lock}
rrail rail_source vrail 1k
xvtoi_input ivtoi ivtoi vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xvtoi_gates vss ivtoi vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
xhold vctrl vss cap_cmim w=800u l=800u  $ about 1 nF, 95 uA for 300 ns moves vctrl by 30 mV
.ic v(vctrl)={vlock}
cw_vctrl vctrl vss 40f
cw_icpref icpref vss 40f
cw_ivtoi ivtoi vss 10f
cw_vrail vrail vss 5f
cw_ref_clk ref_clk vss 20f
cw_pfd_ref pfd_ref vss 20f
cw_div div vss 20f
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f

* loop probes
* The dn mirror's reference loop is read by Blackman's formula: an ac current into its integrating
* node, with the loop closed and then with the mirror gate shorted by a large capacitor, which is
* zero in the transient.
inref vss xcp.nref dc 0 ac 0
cnref_kill xcp.ngate vss 0

.options method=trap

.control
save v(xcp.nref) v(vdd) v(pfd_ref) v(div) i(vcharge) i(vpll_level) v(up) v(dn) v(xcp.pout) v(xcp.pdum) v(xcp.nout) v(xcp.ndum) i(vicpref)
tran 1n 9440.5000n
let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* charge per reference cycle
meas tran q0 integ i(vcharge) from=7998.0000n to=8023.0000n
meas tran q1 integ i(vcharge) from=8023.0000n to=8048.0000n
meas tran q2 integ i(vcharge) from=8048.0000n to=8073.0000n
meas tran q3 integ i(vcharge) from=8073.0000n to=8098.0000n
meas tran q4 integ i(vcharge) from=8098.0000n to=8123.0000n
meas tran q5 integ i(vcharge) from=8123.0000n to=8148.0000n
meas tran q6 integ i(vcharge) from=8148.0000n to=8173.0000n
meas tran q7 integ i(vcharge) from=8173.0000n to=8198.0000n
let zero_lag_fc = 1e15*(q1 + q4 + q7)/3
let zero_lag_spread_fc = 1e15*(((((q1) + (q4) + abs((q1) - (q4)))/2) + (q7) + abs((((q1) + (q4) + abs((q1) - (q4)))/2) - (q7)))/2 - ((((q1) + (q4) - abs((q1) - (q4)))/2) + (q7) - abs((((q1) + (q4) - abs((q1) - (q4)))/2) - (q7)))/2)
let slope = (0.5n*(q6 - q2) + 0.25n*(q5 - q3))/(2*(0.25n*0.25n + 0.5n*0.5n))

* dc current at the lock code, up and then dn held
meas tran i_up avg i(vcharge) from=8310.5000n to=8360.5000n
meas tran i_dn avg i(vcharge) from=8485.5000n to=8535.5000n
let icp_ua = 1e6*(i_up - i_dn)/2
let slope_error_pct = 100*(slope/(1e-6*icp_ua) - 1)
let icp_up_ua = 1e6*i_up
let icp_dn_ua = -1e6*i_dn

* bias drift over the last eight cycles before the sweep
meas tran icpref_a avg i(vicpref) from=7610.5000n to=7810.5000n
meas tran icpref_b avg i(vicpref) from=7810.5000n to=8010.5000n
let icpref_ua = 1e6*icpref_b
let icpref_drift_pct = 100*(icpref_b/icpref_a - 1)

* switch gates in the middle zero-lag cycle
meas tran pout_max max v(xcp.pout) from=8109.5000n to=8112.5000n
meas tran pout_min min v(xcp.pout) from=8109.5000n to=8112.5000n
meas tran pdum_max max v(xcp.pdum) from=8109.5000n to=8112.5000n
meas tran pdum_min min v(xcp.pdum) from=8109.5000n to=8112.5000n
meas tran nout_max max v(xcp.nout) from=8109.5000n to=8112.5000n
meas tran nout_min min v(xcp.nout) from=8109.5000n to=8112.5000n
meas tran ndum_max max v(xcp.ndum) from=8109.5000n to=8112.5000n
meas tran ndum_min min v(xcp.ndum) from=8109.5000n to=8112.5000n
meas tran pout_a when v(xcp.pout)=$&half fall=1 from=8109.5000n
meas tran pout_b when v(xcp.pout)=$&half rise=1 from=8109.5000n
meas tran pout_c when v(xcp.pout)=$&low fall=1 from=8109.5000n
meas tran pout_d when v(xcp.pout)=$&low rise=1 from=8109.5000n
meas tran ndum_a when v(xcp.ndum)=$&half fall=1 from=8109.5000n
meas tran ndum_b when v(xcp.ndum)=$&half rise=1 from=8109.5000n
meas tran ndum_c when v(xcp.ndum)=$&low fall=1 from=8109.5000n
meas tran ndum_d when v(xcp.ndum)=$&low rise=1 from=8109.5000n
meas tran pdum_a when v(xcp.pdum)=$&half rise=1 from=8109.5000n
meas tran pdum_b when v(xcp.pdum)=$&half fall=1 from=8109.5000n
meas tran pdum_c when v(xcp.pdum)=$&high rise=1 from=8109.5000n
meas tran pdum_d when v(xcp.pdum)=$&high fall=1 from=8109.5000n
meas tran nout_a when v(xcp.nout)=$&half rise=1 from=8109.5000n
meas tran nout_b when v(xcp.nout)=$&half fall=1 from=8109.5000n
meas tran nout_c when v(xcp.nout)=$&high rise=1 from=8109.5000n
meas tran nout_d when v(xcp.nout)=$&high fall=1 from=8109.5000n
let gate_swing_pct = 100*((((pout_max - pout_min) + (pdum_max - pdum_min) - abs((pout_max - pout_min) - (pdum_max - pdum_min)))/2) + (((nout_max - nout_min) + (ndum_max - ndum_min) - abs((nout_max - nout_min) - (ndum_max - ndum_min)))/2) - abs((((pout_max - pout_min) + (pdum_max - pdum_min) - abs((pout_max - pout_min) - (pdum_max - pdum_min)))/2) - (((nout_max - nout_min) + (ndum_max - ndum_min) - abs((nout_max - nout_min) - (ndum_max - ndum_min)))/2)))/2/supply
let gate_hold_ps = 1e12*((((pout_d - pout_c) + (pdum_d - pdum_c) - abs((pout_d - pout_c) - (pdum_d - pdum_c)))/2) + (((nout_d - nout_c) + (ndum_d - ndum_c) - abs((nout_d - nout_c) - (ndum_d - ndum_c)))/2) - abs((((pout_d - pout_c) + (pdum_d - pdum_c) - abs((pout_d - pout_c) - (pdum_d - pdum_c)))/2) - (((nout_d - nout_c) + (ndum_d - ndum_c) - abs((nout_d - nout_c) - (ndum_d - ndum_c)))/2)))/2
let up_gate_ps = 1e12*(pout_b - pout_a)
let dn_gate_ps = 1e12*(nout_b - nout_a)
meas tran upwidth trig v(up) val=$&half rise=1 from=8109.5000n targ v(up) val=$&half fall=1 from=8109.5000n
let reset_ps = 1e12*upwidth

* dn current after the code steps, averaged over one reference period
meas tran dn_8 avg i(vcharge) from=8815.5000n to=8840.5000n
meas tran dn_127 avg i(vcharge) from=9115.5000n to=9140.5000n
meas tran dn_8b avg i(vcharge) from=9415.5000n to=9440.5000n
let settle_up_ns = 30
let settle_down_ns = 30
let k = 1
while k <= 54
  let t_up = 8.8405e-06 + 5n*k
  let t_down = 9.1405e-06 + 5n*k
  let t_up_end = t_up + 25n
  let t_down_end = t_down + 25n
  meas tran a_up avg i(vcharge) from=$&t_up to=$&t_up_end
  meas tran a_down avg i(vcharge) from=$&t_down to=$&t_down_end
  if abs(a_up/dn_127 - 1) > 0.01
    let settle_up_ns = 5*k + 25
  end
  if abs(a_down/dn_8b - 1) > 0.01
    let settle_down_ns = 5*k + 25
  end
  let k = k + 1
end

* reference loops at codes 8, 28 and 127, at the operating point with pll_en high
echo zero_lag_fc = $&zero_lag_fc
echo zero_lag_spread_fc = $&zero_lag_spread_fc
echo slope_error_pct = $&slope_error_pct
echo icp_up_ua = $&icp_up_ua
echo icp_dn_ua = $&icp_dn_ua
echo gate_swing_pct = $&gate_swing_pct
echo gate_hold_ps = $&gate_hold_ps
echo up_gate_ps = $&up_gate_ps
echo dn_gate_ps = $&dn_gate_ps
echo reset_ps = $&reset_ps
echo settle_up_ns = $&settle_up_ns
echo settle_down_ns = $&settle_down_ns
echo icpref_ua = $&icpref_ua
echo icpref_drift_pct = $&icpref_drift_pct

set supply = "$&supply"
alter vpll_level dc = $supply
set loop_pm = 180
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = $supply
alter vbit4 dc = 0
alter vbit5 dc = 0
alter vbit6 dc = 0
alter inref acmag = 1
alter cnref_kill = 0
ac dec 20 100k 1g
alter cnref_kill = 1
ac dec 20 100k 1g
let z_closed = ac1.v(xcp.nref)
let t = v(xcp.nref)/z_closed - 1
let mag = abs(t)
let phase = 180/pi*cph(t)
meas ac f_n8 when mag=1 fall=1
meas ac p_n8 find phase when mag=1 fall=1
let pm = 180 + p_n8
echo loop_pm_8_deg = $&pm
let least = (($loop_pm) + (pm) - abs(($loop_pm) - (pm)))/2
set loop_pm = "$&least"
alter cnref_kill = 0
alter inref acmag = 0
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = $supply
alter vbit3 dc = $supply
alter vbit4 dc = $supply
alter vbit5 dc = 0
alter vbit6 dc = 0
alter inref acmag = 1
alter cnref_kill = 0
ac dec 20 100k 1g
alter cnref_kill = 1
ac dec 20 100k 1g
let z_closed = ac3.v(xcp.nref)
let t = v(xcp.nref)/z_closed - 1
let mag = abs(t)
let phase = 180/pi*cph(t)
meas ac f_n28 when mag=1 fall=1
meas ac p_n28 find phase when mag=1 fall=1
let pm = 180 + p_n28
echo loop_pm_28_deg = $&pm
let least = (($loop_pm) + (pm) - abs(($loop_pm) - (pm)))/2
set loop_pm = "$&least"
alter cnref_kill = 0
alter inref acmag = 0
alter vbit0 dc = $supply
alter vbit1 dc = $supply
alter vbit2 dc = $supply
alter vbit3 dc = $supply
alter vbit4 dc = $supply
alter vbit5 dc = $supply
alter vbit6 dc = $supply
alter inref acmag = 1
alter cnref_kill = 0
ac dec 20 100k 1g
alter cnref_kill = 1
ac dec 20 100k 1g
let z_closed = ac5.v(xcp.nref)
let t = v(xcp.nref)/z_closed - 1
let mag = abs(t)
let phase = 180/pi*cph(t)
meas ac f_n127 when mag=1 fall=1
meas ac p_n127 find phase when mag=1 fall=1
let pm = 180 + p_n127
echo loop_pm_127_deg = $&pm
let least = (($loop_pm) + (pm) - abs(($loop_pm) - (pm)))/2
set loop_pm = "$&least"
alter cnref_kill = 0
alter inref acmag = 0

echo loop_pm_deg = $loop_pm
.endc

.end
