# Trim step 12 % above plan

The 50-sample `trim` run at tt gave a step near 280 uV input-referred, where the DAC had been sized for
250 uV. The comparator threshold stays at half the planned step, so the search no longer ended on the
nearest code: four samples ended one code away, and the worst trimmed offset was 155.6 uV.

## Cause

The DAC was sized, and its test run, in ngspice with no compatibility mode. The sign-off runs with the
kit's start-up setting `ngbehavior=hsa`, which reads W and nf differently. The bias diode, tail and sink
have two fingers and the DAC units one, so the mirror ratio to the units moved by about 7 %. An op run
of the whole amplifier at tt gave 24.6 nA a unit in the plain mode and 26.4 nA under the sign-off's.

## Fix

Every project run of ngspice now takes the kit's start-up file (`mautrim.ngspice.kit_environment`):
the gm/ID tables were made again with it, and the DAC's code sweep runs with it. The units' current
devices went from L = 17.5 um to 19.5 um. The `trim` run at tt then gave a worst trimmed offset of
128.2 uV over the 50 samples.
