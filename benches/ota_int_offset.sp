MAHIX integrator OTA input-referred offset
* ==============================================================================
* ota_int_offset.sp  integrator OTA offset in unity-gain feedback
* ==============================================================================
* OUTP drives INN and OUTN drives INP, so the output difference is the
* input-referred offset. One run is one mismatch sample.
*
* The switched-capacitor CMFB has no DC path, so a controlled source drives its
* control node CMC with the CMFB's settled relation, CMC - VBN = VOCM - VCM, and
* the CMFB switches rest in their ph1 state. A source holding CMC at its
* clocked value is not enough, because nothing then corrects the output common
* mode, which ran hundreds of millivolts from VCM in some samples.

* ------------------------------------------------------------------------------
* Supplies, bias and controls
* ------------------------------------------------------------------------------
Vdd    vdda  0 {vdd}
Iref   vdda  ibias 100n
Xbias  ibias vbn vbnc vbp vbpc vdda 0 mahix_bias
Vcm    vcm   0 0.9
Vp1    p1    0 {vdd}
Vp2    p2    0 0
Vcmrst cmrst 0 0

* ------------------------------------------------------------------------------
* OTA in unity-gain feedback
* ------------------------------------------------------------------------------
Xota   outn outp outp outn outp outn vcm vbn vbnc vbp vbpc p1 p2 cmrst vdda 0
+ mahix_ota_int
Bcmc   xota.cmc 0 V = v(vbn) + (v(outp) + v(outn))/2 - v(vcm)

.control
set num_threads=1
op
let offset_mv = 1000*(v(outp) - v(outn))
let offset_abs_mv = abs(offset_mv)
let cm_offset_mv = 1000*((v(outp) + v(outn))/2 - 0.9)
print offset_mv offset_abs_mv cm_offset_mv
rusage time
.endc
.end
