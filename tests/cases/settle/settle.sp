settle case: two stage currents that settle exponentially under drive, through the compress bench's probes
* settling parameters
.param tau1=0.2n tau2=0.35n
.csparam tau1={tau1}
.csparam tau2={tau2}

* share of the full move at each level, and the carrier on top
vshare share 0 dc 0
vfeed feed 0 dc 2.5
l.xdut.xdrv.xinter.lwc2 feed c1 1p
b1 c1 0 i = 9m*(1 + 0.05*v(share)*(1 - exp(-time/{tau1}))) + 1m*sin(2*pi*77e9*time)
l.xdut.xdrv.xout.lwc4 feed c2 1p
b2 c2 0 i = 24m*(1 - 0.1*v(share)*(1 - exp(-time/{tau2}))) + 2m*sin(2*pi*77e9*time)

.control
set num_threads=1
foreach share 0 1
  alter vshare dc = $share

  * settle at this drive

  echo "share = $share"
  echo "settle_cycles = $&settled"
  echo "level_cycles = $&cycles"
end
.endc
.end
