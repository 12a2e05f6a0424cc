dac: the channel's output current at every code in each polarity, OUT held at VDD/2
.param iref = 3.673u

Vdd vdd 0 {vdd}
Vlow vlow 0 {vlow}
Irefn vdd irefn {iref}
Irefp irefp 0 {iref}
Vmid vmid 0 {vdd/2}
Vout out 0 {vdd/2}
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 0
Vcath cath 0 0
Vanod anod 0 0
Vdisch disch 0 0
Xdut vdd 0 vlow irefn irefp code0 code1 code2 code3 cath anod disch out vmid stimchan

.control
op
let level = v(vlow)
set high = $&level

* each op is a new plot, so the levels travel as variables; names carry the code in binary
foreach polarity cath anod
  if $polarity eq 'cath'
    alter Vcath dc = $high
    alter Vanod dc = 0
  else
    alter Vcath dc = 0
    alter Vanod dc = $high
  end
  foreach b3 0 1
    foreach b2 0 1
      foreach b1 0 1
        foreach b0 0 1
          let level = $b0 * $high
          alter Vc0 dc = $&level
          let level = $b1 * $high
          alter Vc1 dc = $&level
          let level = $b2 * $high
          alter Vc2 dc = $&level
          let level = $b3 * $high
          alter Vc3 dc = $&level
          op
          if $polarity eq 'cath'
            let current = -i(Vout)
            echo "cath_$b3$b2$b1$b0 = $&current"
          else
            let current = i(Vout)
            echo "anod_$b3$b2$b1$b0 = $&current"
          end
        end
      end
    end
  end
end
set numdgt = 16
let irefn = @irefn[dc]
let irefp = @irefp[dc]
print irefn irefp
.endc
.end
