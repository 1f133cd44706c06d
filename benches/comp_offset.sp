Comparator offset by bisection on the differential input

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_drive 0 {vdd}
Ren en_drive en 50

* REFERENCES
Vrefp vrefp_drive 0 {vrefp}
Rrefp vrefp_drive vrefp 10
Vrefn vrefn_drive 0 {vrefn}
Rrefn vrefn_drive vrefn 10
Xladder vdd vss vrefp vrefn en t1 t2 t3 t4 t5 t6 t7 ladder

* INPUT
* The half-differential sources are set by alter, so the mismatch sample is
* never redrawn. Every run first decides at least 100 mV below the point under
* test, so q starts at 0 and a latch that holds its last state can't pass.
Vinp_half inp_drive inp_base 0
Vinn_half inn_base inn_drive 0
Vinp_base inp_base 0 pwl(0 {vcm-0.05} 19n {vcm-0.05} 19.2n {vcm})
Vinn_base inn_base 0 pwl(0 {vcm+0.05} 19n {vcm+0.05} 19.2n {vcm})
Rinp inp_drive inp 25
Rinn inn_drive inn 25
Cinp inp vss 5p $ CDAC while tracking
Cinn inn vss 5p

* LATCH CLOCK
Vlat lat_drive 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
Rlat lat_drive lat 50

* COMPARATOR 4 AND ITS LOAD
Xdut vdd vss inp inn t4 t4 lat q up down comparator
Xbuffer q vss vss vdd vdd buffer_out sky130_fd_sc_hd__inv_2
Cwire q vss 10f $ wire estimate
Xslice_up up vss vss vdd vdd slice_up sky130_fd_sc_hd__inv_2 $ about the two DAC slice inverters on each side
Xslice_down down vss vss vdd vdd slice_down sky130_fd_sc_hd__inv_2
Cwire_up up vss 10f
Cwire_down down vss 10f

.control
set num_threads=1
save q vdd
set vlow = -0.05
set vhigh = 0.05

* BRACKET ENDS
let vhalf = $vlow / 2
alter vinp_half dc = vhalf
alter vinn_half dc = vhalf
tran 10p 34n
let q_low = v(q)[length(v(q)) - 1] / v(vdd)[0]
set q_low = "$&q_low"

let vhalf = $vhigh / 2
alter vinp_half dc = vhalf
alter vinn_half dc = vhalf
tran 10p 34n
let q_high = v(q)[length(v(q)) - 1] / v(vdd)[0]
set q_high = "$&q_high"
echo "bracket: q/vdd is $q_low at $vlow V and $q_high at $vhigh V"

set valid = 0
if $q_low < 0.1
  if $q_high > 0.9
    set valid = 1
  end
end
if $valid = 0
  echo "no offset: the output does not go from 0 to 1 across the bracket"
end

* BISECTION
* A decision that is not within 10% of a rail stops the search with no figure.
repeat 10
  if $valid = 1
    let vmid = ($vlow + $vhigh) / 2
    set vmid = "$&vmid"
    let vhalf = $vmid / 2
    alter vinp_half dc = vhalf
    alter vinn_half dc = vhalf
    tran 10p 34n
    let q_mid = v(q)[length(v(q)) - 1] / v(vdd)[0]
    set q_mid = "$&q_mid"
    echo "bisection: q/vdd is $q_mid at $vmid V"
    if $q_mid > 0.9
      set vhigh = $vmid
    else
      if $q_mid < 0.1
        set vlow = $vmid
      else
        echo "no offset: undecided output at $vmid V"
        set valid = 0
      end
    end
  end
end

if $valid = 1
  let offset_mv = 500 * ($vlow + $vhigh)
  echo "offset_mv = $&offset_mv"
end
.endc

.end
