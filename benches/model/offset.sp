* BHARS model bench, sense amplifier offset over many instances
* Each amplifier is its own mismatch draw. The instances come from model.inc:
* amplifiers xs1, xs2 and so on, each with its own sense pair of 20 fF set
* through 20 kohm, in groups of eight on one SAE buffer, and the runs that
* step the split (sbl less sblb) over all of them.
* Parameters: vsup (supply), split.
.include model.inc

.param t_sae=1n

* supply
vsupply vdd 0 {vsup}

* sense pair levels
vsbl sbl_level 0 {vsup - (abs(split) - split) / 2}
vsblb sblb_level 0 {vsup - (abs(split) + split) / 2}

* SAE from 500 ohm and a 150 ps edge, buffered for each group
vsae sae_source 0 pwl(0 0 {t_sae} 0 {t_sae + 0.15n} {vsup})
rsae sae_source sae_in 500

.tran 5p {t_sae + 1.5n} 0 5p
.end
