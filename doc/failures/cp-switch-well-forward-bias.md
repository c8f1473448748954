# Charge pump: up switch well forward biased

To keep the PMOS up switch conducting with out at 0.5 V, we had tied its n-well to its source, the steered node pu. At ss with high resistors and capacitors (signoff sim, pump bench) the copy held at 0.5 V sank about 40 uA on average instead of sourcing, and its up current read -175 uA. A 3 ns up pulse in every cycle drew more from park than the PMOS-input follower could supply, park and pu sagged, and the drain junction from out into the well on pu became forward biased at 125 C.

We returned the PMOS wells to vdd and made both up switches pass gates, with a low-threshold NMOS that carries the bottom of the control window.
