# Amplitude below the window at Idc of 3 mA

## 1 Failure

At tt, mid code, with the copy into Vctrl at 1:1, the first whole-IP osc run settled at 0.319 V peak differential against the specification's 0.6375 V to 0.8625 V. The architecture's amplitude budget takes alpha = I1/Idc as 0.80 to 0.85, so that 3 mA into a tank of about 300 ohm gives 0.75 V.

## 2 Cause

A driven-tank sweep of the pair alone (sines on both drains, Vctrl fixed, Rs bypassed) measured alpha as the net power into the tank over Idc. At 0.75 V and Idc of 3 mA it gives 0.60 to 0.67, falling as the pair widens (0.67 at 128 um, 0.64 at 192 um, 0.60 at 256 um, 0.48 at 384 um per side) and falling further at smaller amplitudes. The drain alone delivers alpha of about 0.75. The rest is power the tank puts into the hv gates through Cc, about 77 uW per side for a 256 um device, which does not change with the number of fingers and so is not gate resistance. Deeper class-C bias needs a wider pair, whose gate power then grows faster than its drain power. A pair narrow enough for alpha of 0.67 has no start-up headroom at ss_cold.

## 3 Fix, so far

Rp and alpha were raised first: Rb went from 3 kohm to 5 kohm, Cc to 2 pF for a coupling ratio near 0.8, and Rs was bypassed by 8 pF so it degenerates the envelope and not the RF current. The copy ratio then went to 1.15, the most the architecture allows, because the amplitude cannot be centred through Rp and alpha. The tt amplitude is now about 0.44 V. amp_mid and buf_out stay in signoff/pending with their best figures. Closing the window needs either about 45 % more pair current than 8 x Iref or a tank resistance above the inductor's 307 ohm, both outside the present architecture, and that is left to a revision of it.
