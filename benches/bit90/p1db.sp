bit90 input 1 dB compression at 60 GHz in both states

* KLU takes less than half the time of the default solver on the extracted netlist
.options klu
.param d = 0
.param pin = -20
Vdd vdd 0 {vdd}
Vd d 0 {d * vdd}

* cell and coils placed as in the sp bench
Xdut in_w out_w mid_w x_w d vdd vss_w bit90
Lwin in in_w {bit90_lw_in}
Lwout out out_w {bit90_lw_out}
Lwmid mid mid_w {bit90_lw_mid}
Lwx x x_w {bit90_lw_x}
Lwvss 0 vss_w {bit90_lw_vss}
XL1 in mid out mid ind_pair l={bit90_l1} k={bit90_k} q={bit90_q} f0={bit90_f0}
XL2 x 0 ind l={bit90_l2} q={bit90_q} f0={bit90_f0}
XLp1 p1 in ind l={bit90_lp} q={bit90_q} f0={bit90_f0}
XLp2 p2 out ind l={bit90_lp} q={bit90_q} f0={bit90_f0}

* tone of pin dBm available from 50 ohm, into 50 ohm
Vs src 0 sin(0 {sqrt(0.4 * pow(10, pin / 10))} 60g)
Rs src p1 50
Rl p2 0 50

* Each point runs 32 periods at 32 steps a period and takes the 60 GHz part of the load voltage
* over the last 4. The gates, which return through 10 kohm after the dc shift of the RF nodes at
* high power, are the slowest part. Runs of 96 periods, or of 64 steps a period, moved the 1 dB
* points at tt by 0.05 dB or less.
.control
* ngspice runs two threads unless told otherwise, whatever OMP_NUM_THREADS says
set num_threads = 1
let period = 1 / 60e9
let step = period / 32
let stop = 32 * period

echo "* written by benches/bit90/p1db.sp: state, point, available input power (dBm), gain (dB)" > p1db.txt

* small-signal point, then 6 steps of bisection on 1 dB of compression from -5 to 25 dBm
* bin/gieps figures p1db replays this search and must hold the same bracket and step count
foreach state 0 1
  set power = -20
  set low = -5
  set high = 25
  foreach point 0 1 2 3 4 5 6
    alterparam d = $state
    alterparam pin = $power
    reset
    save v(p2)
    tran $&step $&stop 0 $&step
    linearize v(p2)

    let last = length(time) - 2
    let first = last - 127
    let out = v(p2)[first, last]
    let when = time[first, last]
    let re = 2 * mean(out * cos(2 * pi * 60e9 * when))
    let im = 2 * mean(out * sin(2 * pi * 60e9 * when))
    let gain = 10 * log10((re ^ 2 + im ^ 2) / 100 / (1e-3 * 10 ^ ($power / 10)))
    set gain = "$&gain"

    if $point = 0
      set small = "$gain"
      echo "$state small $power $gain" >> p1db.txt
    else
      echo "$state step $power $gain" >> p1db.txt
      let compression = ($small) - ($gain)
      if compression >= 1
        set high = "$power"
      else
        set low = "$power"
      end
    end
    destroy all

    let middle = ($low + $high) / 2
    set power = "$&middle"
  end
end
.endc

.end
