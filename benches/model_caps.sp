MAHIX capacitor mismatch draws for the model
* ==============================================================================
* model_caps.sp  feedback DAC and SAR units, 20 draws of each
* ==============================================================================
* Run by the model bench after the header turns mismatch on. The unit file
* holds one kit MIM device for every unit capacitor that the netlist gives the
* feedback DAC and the quantizer core, 20 times over, each on its own AC
* source, so every instance draws its own value. A unit is its AC current over
* 2 pi f.

.include model_caps_units.sp

.control
set num_threads=1
set filetype=ascii
ac lin 1 1meg 1meg
write model_caps.raw
rusage time
.endc

.end
