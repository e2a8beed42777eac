* pwr_off from the powered 1.2 V domain through 10 kohm, level set by each bench; it
* falls at handback_s (after every run unless a bench sets it)
.param handback_s=1
vpwroff pwroff_drive 0 pwl(0 {pwroff_level} {handback_s} {pwroff_level} {handback_s+100n} 0)
rpwroff pwroff_drive pwr_off 10k
