Comparator decisions over the input difference under several numerics

vdd vdd 0 {vdd}

* enable raised before the clock edge, as CAL is before the first trial
ven en 0 pwl(0 0 5n 0 6n {vdd})

* Each copy has its own clock through a kit buffer, high for 100 ns as in a trial.
* The control section clocks one copy at a time, so that the idle one cannot set the time steps.
vclk_s clk_in_s 0 pulse(0 {vdd} 20n 1n 1n 100n 1u)
xclk_s clk_in_s 0 0 vdd vdd clk_s sky130_fd_sc_hd__buf_2
vclk_t clk_in_t 0 pulse(0 {vdd} 20n 1n 1n 100n 1u)
xclk_t clk_in_t 0 0 vdd vdd clk_t sky130_fd_sc_hd__buf_2

* between stiff sources
vps inp_s 0 0.6
vns inn_s 0 0.6
xstiff vdd 0 inp_s inn_s clk_s en q_s kavcol_cmp

* with the trial's impedances, INP held on 0.4 pF as OUT is and INN through the replica's 6.5 kohm
vpt source_p 0 0.6
rpt source_p inp_t 1g
cpt inp_t 0 0.4p
vnt source_n 0 0.6
rnt source_n inn_t 6.5k
xtrial vdd 0 inp_t inn_t clk_t en q_t kavcol_cmp

.control
set num_threads=1
save vdd q_s q_t

* read the supply for the clock amplitude and the logic threshold
op
let supply = v(vdd)
set supply = $&supply
destroy all

* input differences in mV around 0.6 V, finer near zero
set points = ( -200 -150 -100 -86 -70 -60 -50 -40 -30 -20 -15 -10 -7 -5 -3 -2 -1 -0.5 -0.2 0 0.2 0.5 1 2 3 5 7 10 15 20 30 40 50 60 70 86 100 150 200 )
set point_count = 39

* The tight reference runs first. Old is the trim bench's setting before the
* convergence fix, fine is the other block decks' setting, and the rest are candidates.
foreach setting 1 2 3 4 5 6
  if $setting = 1
    option method=gear reltol=1e-5
    set tmax = 0.2n
    set label_s = tight_stiff
    set label_t = tight_trial
  end
  if $setting = 2
    option method=trapezoidal reltol=1e-3
    set tmax = 5n
    set label_s = old_stiff
    set label_t = old_trial
  end
  if $setting = 3
    option method=trapezoidal reltol=1e-4
    set tmax = 5n
    set label_s = trap4_stiff
    set label_t = trap4_trial
  end
  if $setting = 4
    option method=gear reltol=1e-3
    set tmax = 5n
    set label_s = gear3_stiff
    set label_t = gear3_trial
  end
  if $setting = 5
    option method=gear reltol=1e-4
    set tmax = 5n
    set label_s = gear4_stiff
    set label_t = gear4_trial
  end
  if $setting = 6
    option method=trapezoidal reltol=1e-3
    set tmax = 0.1n
    set label_s = fine_stiff
    set label_t = fine_trial
  end
  echo "numerics $label_s and $label_t, transient CPU seconds so far:"
  rusage trantime

  foreach input 1 2
    if $input = 1
      set label = $label_s
      alter @vclk_s[pulse] = [ 0 $supply 20n 1n 1n 100n 1u ]
      alter @vclk_t[pulse] = [ 0 0 20n 1n 1n 100n 1u ]
    else
      set label = $label_t
      alter @vclk_s[pulse] = [ 0 0 20n 1n 1n 100n 1u ]
      alter @vclk_t[pulse] = [ 0 $supply 20n 1n 1n 100n 1u ]
    end

    * one trial per input difference
    set decisions = ( )
    set ones = 0
    set differ = 0
    set k = 0
    foreach d $points
      let next = $k + 1
      set k = $&next
      let high_side = 0.6 + $d * 0.5e-3
      let low_side = 0.6 - $d * 0.5e-3
      alter vps dc = $&high_side
      alter vns dc = $&low_side
      alter vpt dc = $&high_side
      alter vnt dc = $&low_side
      tran $tmax 120n 0 $tmax
      if $input = 1
        let q_end = v(q_s)[length(v(q_s)) - 1]
      else
        let q_end = v(q_t)[length(v(q_t)) - 1]
      end
      set q = 0
      if q_end > $supply / 2
        set q = 1
        let next = $ones + 1
        set ones = $&next
      end
      set decisions = ( $decisions $q )
      destroy all

      * count decisions against the reference
      if $setting = 1
        set reference = $q
      else
        if $input = 1
          set reference = $reference_s[$k]
        else
          set reference = $reference_t[$k]
        end
      end
      if $q <> $reference
        let next = $differ + 1
        set differ = $&next
      end
    end

    echo "decisions $label: $decisions"
    echo "differ_$label = $differ"

    * Compare the decisions with the step that has as many high decisions, so that a
    * threshold away from zero is not counted; the step's edge is the threshold.
    let lowcount = $point_count - $ones
    set wrong = 0
    set k = 0
    foreach q $decisions
      let next = $k + 1
      set k = $&next
      set step = 0
      if $k > lowcount
        set step = 1
      end
      if $q <> $step
        let next = $wrong + 1
        set wrong = $&next
      end
    end
    echo "non_monotonic_$label = $wrong"
    if lowcount > 0 & lowcount < $point_count
      let highfirst = lowcount + 1
      let threshold = ( $points[$&lowcount] + $points[$&highfirst] ) / 2
      echo "threshold_mv_$label = $&threshold"
    else
      echo "$label: every decision the same, no threshold inside the sweep"
    end

    if $setting = 1
      if $input = 1
        set reference_s = ( $decisions )
      else
        set reference_t = ( $decisions )
      end
    end
  end
end
echo "transient CPU seconds at the end:"
rusage trantime
.endc
.end
