*ng_script
* ==============================================================================
* ota_loop.ctl  frozen-phase loop probes shared by the OTA loop benches
* ==============================================================================
* The first line makes ngspice's source command run this file as a script on the
* circuit already loaded. The calling deck sets:
*   ph2_sources, ph1_sources  control sources held high in that frozen phase
*   reset_sources             control sources held low in both frozen phases
*   floating                  phases in which the OTA summing nodes float
* An option command in a sourced script has no effect, so the tolerances are
* set by the deck before it sources this file.

save v(outp) v(outn) v(sump) v(sumn) v(xota.cmc) v(otap) v(otan) i(vprbp) i(vprbn) i(vdd) v(vdda)
shell rm -f op_diff.txt

* ------------------------------------------------------------------------------
* Clocked steady state, two reset cycles and three more
* ------------------------------------------------------------------------------
tran 10n 4818n
set clocked = $curplot
meas tran supply_v find v(vdda) at=1u > /dev/null
set supply = "$&supply_v"

alter rhsp = 1e8
alter rhsn = 1e8
alter rhcm = 1e8

set probes = ( vprbp vprbn iprbp iprbn )

* ------------------------------------------------------------------------------
* Each phase frozen in turn
* ------------------------------------------------------------------------------
foreach phase ph2 ph1

  * clocked values, late in the phase of the last cycle
  strcmp order $phase ph2
  if $order = 0
    set at = 4254.6n
    set active = ( $ph2_sources )
    set idle = ( $ph1_sources $reset_sources )
  else
    set at = 4735.4n
    set active = ( $ph1_sources )
    set idle = ( $ph2_sources $reset_sources )
  end
  setplot $clocked
  meas tran clocked_sp find v(sump) at=$at > /dev/null
  meas tran clocked_sn find v(sumn) at=$at > /dev/null
  meas tran clocked_cm find v(xota.cmc) at=$at > /dev/null
  meas tran clocked_op find v(outp) at=$at > /dev/null
  meas tran clocked_on find v(outn) at=$at > /dev/null
  let clocked_ocm = (clocked_op + clocked_on)/2
  let clocked_odm = clocked_op - clocked_on
  set hsp = "$&clocked_sp"
  set hsn = "$&clocked_sn"
  set cmc = "$&clocked_cm"
  set hcm = $cmc
  set ocm = "$&clocked_ocm"
  set odm = "$&clocked_odm"

  * switches frozen, probes idle, holds at the clocked values
  foreach source $active
    alter $source dc = $supply
  end
  foreach source $idle
    alter $source dc = 0
  end
  foreach probe $probes
    alter $probe acmag = 0
    alter $probe acphase = 0
  end
  alter vhsp dc = $hsp
  alter vhsn dc = $hsn
  alter vhcm dc = $hcm

  * The DC gain from CMC to the output common mode is about 80 dB, so a microvolt
  * of transient error, or the gmin pull on a hold, would move the frozen output
  * by many millivolts. The CMC hold is therefore trimmed within 2 mV until the
  * frozen output common mode equals the clocked one, and op_diff.txt judges the
  * CMC node itself. Where the summing nodes float, the N-side hold is trimmed
  * for the clocked output difference the same way, and the CMC hold once more.
  * Each sweep has 11 points, and each span is the step of the sweep before.
  set holds = ( vhcm vhcm vhcm )
  set spans = ( 0.002 0.0004 8e-05 )
  foreach name $floating
    strcmp match $name $phase
    if $match = 0
      set holds = ( $holds vhsn vhsn vhsn vhcm vhcm )
      set spans = ( $spans 0.002 0.0004 8e-05 0.0004 8e-05 )
    end
  end

  set step = 1
  foreach hold $holds
    set span = $spans[$step]
    strcmp kind $hold vhcm
    if $kind = 0
      set center = $hcm
      set target = $ocm
    else
      set center = $hsn
      set target = $odm
    end
    let lo = $center - $span
    let hi = $center + $span
    let increment = $span/5
    dc $hold $&lo $&hi $&increment
    if $kind = 0
      let swept = (v(outp) + v(outn))/2
    else
      let swept = v(outp) - v(outn)
    end
    meas dc trim when swept=$target > /dev/null
    if $kind = 0
      set hcm = "$&trim"
    else
      set hsn = "$&trim"
    end
    alter $hold dc = trim
    let next = $step + 1
    set step = "$&next"
  end

  op
  let ocm_err = abs((v(outp) + v(outn))/2 - $ocm)
  let cmc_err = abs(v(xota.cmc) - $cmc)
  if ocm_err > cmc_err
    let diff_mv = 1000*ocm_err
  else
    let diff_mv = 1000*cmc_err
  end
  echo "$phase $&diff_mv" >> op_diff.txt

  * Tian probe runs, differential then common mode, voltage then current drive
  foreach loop dm cm
    strcmp mode $loop dm
    if $mode = 0
      set return = 180
    else
      set return = 0
    end
    foreach drive v i
      strcmp by $drive v
      if $by = 0
        alter vprbp acmag = 1
        alter vprbn acmag = 1
        alter vprbn acphase = $return
        alter iprbp acmag = 0
        alter iprbn acmag = 0
      else
        alter iprbp acmag = 1
        alter iprbn acmag = 1
        alter iprbn acphase = $return
        alter vprbp acmag = 0
        alter vprbn acmag = 0
      end
      ac dec 10 10 10g
      if $mode = 0
        let vx = (v(otap) - v(otan))/2
        let ip = -(i(vprbp) - i(vprbn))/2
        let vo = v(otap) - v(otan)
        let vi = v(sumn) - v(sump)
      else
        let vx = (v(otap) + v(otan))/2
        let ip = -(i(vprbp) + i(vprbn))/2
        let vo = (v(otap) + v(otan))/2
        let vi = (v(sumn) + v(sump))/2
      end
      wrdata {$phase}_{$loop}_{$drive}.dat vx ip vo vi
      alter vprbn acphase = 0
      alter iprbn acphase = 0
    end
  end
end
