cisdrive77 compression sweep at 77 GHz, each level settled at its drive for three of its own bias time constants
.include ../cells/cisdrive77.sp

* each level runs in chunks of 20 cycles until both stage currents have settled, so the settling count
* follows the bias's own time constant at each corner and level; most bounds a level by count
.param f0=77e9 settle=60 most=1200 chunk=20 window=40 tail=0
.csparam f0={f0}
.csparam settle={settle}
.csparam most={most}
.csparam chunk={chunk}
.csparam window={window}
.csparam tail={tail}

vcc vcc 0 {vdd}
iref 0 iref 1m
riref iref 0 1meg
catest atest 0 0.3p
ratest atest 0 1meg
* KLU runs this long transient twice as fast as the default solver; the test pin floats behind the
* multiplexer's open gates at DC, and KLU finds the operating point at fast_cold only with its start given
.option klu
.nodeset v(atest)=0
rdet ten_det 0 1k
rref ten_ref 0 1k
rs1 ten_s1 0 1k
rs2 ten_s2 0 1k

vsrc src 0 dc 0 sin(0 1m {f0})
rsrc src rfin 50
rload rfout 0 50
xdut rfin rfout vcc 0 iref atest ten_det ten_ref ten_s1 ten_s2 cisdrive77

.save v(rfout) i(vcc) v(vcc) v(iref) v(xdut.xdrv.e1) v(xdut.xdrv.e2) v(xdut.xdrv.xcore.x1) v(xdut.xdrv.c2) v(xdut.xdrv.cb1)
+ v(xdut.xdrv.xcore.x2) v(xdut.xdrv.c4) v(xdut.xdrv.cb2)
+ i(l.xdut.xdrv.xinter.lwc2) i(l.xdut.xdrv.xout.lwc4)
.control
echo "f0_hz = $&f0"
echo "rload_ohm = 50"
echo "settle_min_cycles = $&settle"
echo "settle_most_cycles = $&most"
echo "window_cycles = $&window"
echo "tail_cycles = $&tail"
set wr_vecnames
set wr_singlescale
let level = 1
* the top level drives past saturation at the slow corners
foreach pavs -30 -18 -14 -11 -8 -5 -1 4
  let amp = sqrt(8*50*1e-3*10^($pavs/10))
  alter @vsrc[sin] = [ 0 $&amp $&f0 ]

  * settle at this drive
  * settled: the last third of the run moves a stage current by under still of itself, or by at most
  * fall of the middle third's move in the same sense, which an exponential reaches after 3.3 time constants
  let still = 3e-4
  let fall = exp(-1.1)
  let tcap = (most + window + tail)/f0
  * gear first, and trapezoidal integration for a level where gear stops on a timestep too small, which
  * KLU meets at the top level at slow_cold
  let attempt = 0
  let redo = 1
  while redo > 0
    let attempt = attempt + 1
    let redo = 0
    if attempt > 1
      option method=trap
    end
    let k = 3
    let tnext = k*chunk/f0
    delete all
    stop when time > $&tnext
    tran 0.2p $&tcap
    let going = 1
    while going > 0
      let settled = k*chunk
      * stopped short of its chunk; the stop itself may fall a rounding short of tnext
      if time[length(time) - 1] < tnext - chunk/(2*f0)
        let going = 0
        let redo = 1
      end
      if redo < 1
        let q1 = integ(-i(l.xdut.xdrv.xinter.lwc2))
        let q2 = integ(-i(l.xdut.xdrv.xout.lwc4))
        * stage currents over the chunks that end a third, two thirds and the whole of the run
        let mean1 = vector(3)
        let mean2 = vector(3)
        foreach third 1 2 3
          let tb = $third*settled/(3*f0)
          let ta = tb - chunk/f0
          let ib = floor(mean(time le tb)*length(time) + 0.5) - 1
          let ia = floor(mean(time le ta)*length(time) + 0.5) - 1
          let mean1[$third - 1] = (q1[ib] - q1[ia])/(time[ib] - time[ia])
          let mean2[$third - 1] = (q2[ib] - q2[ia])/(time[ib] - time[ia])
        end
        let early1 = mean1[1] - mean1[0]
        let late1 = mean1[2] - mean1[1]
        let early2 = mean2[1] - mean2[0]
        let late2 = mean2[2] - mean2[1]
        let ready = 1
        if settled < settle
          let ready = 0
        end
        if abs(late1) > still*abs(mean1[2])
          if late1*early1 < 0
            let ready = 0
          end
          if abs(late1) > fall*abs(early1)
            let ready = 0
          end
        end
        if abs(late2) > still*abs(mean2[2])
          if late2*early2 < 0
            let ready = 0
          end
          if abs(late2) > fall*abs(early2)
            let ready = 0
          end
        end
        if settled >= most
          let ready = 1
        end
      end
      if redo > 0
        let ready = 1
      end
      if ready > 0
        let going = 0
      else
        let k = k + 1
        let tnext = k*chunk/f0
        delete all
        stop when time > $&tnext
        resume
      end
    end
    * window and tail, run a hundredth of a cycle past the level's end, which the post script cuts off
    if redo < 1
      let cycles = settled + window + tail
      let tend = (cycles + 0.01)/f0
      delete all
      if cycles < most + window + tail
        stop when time > $&tend
      end
      resume
      if time[length(time) - 1] < cycles/f0
        let redo = 1
      end
    end
    if attempt > 1
      option method=gear
      let redo = 0
    end
  end
  * settled

  echo "pavs_dbm = $pavs"
  echo "settle_cycles = $&settled"
  echo "level_cycles = $&cycles"
  let vout = v(rfout)
  let isup = -i(vcc)
  let vsup = v(vcc)
  let pref = v(iref)*(1m - v(iref)/1meg)
  let vce1 = v(xdut.xdrv.xcore.x1) - v(xdut.xdrv.e1)
  let vcb1 = v(xdut.xdrv.c2) - v(xdut.xdrv.cb1)
  let vce2 = v(xdut.xdrv.xcore.x2) - v(xdut.xdrv.e2)
  let vcb2 = v(xdut.xdrv.c4) - v(xdut.xdrv.cb2)
  * stage currents at the collector feeds, outside the core
  let ic1 = -i(l.xdut.xdrv.xinter.lwc2)
  let ic2 = -i(l.xdut.xdrv.xout.lwc4)
  wrdata compress{$&level}.txt vout isup vsup pref ic1 ic2 vce1 vcb1 vce2 vcb2
  let level = level + 1
end
.endc
.end
