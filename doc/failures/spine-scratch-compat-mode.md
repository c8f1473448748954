# spine: scratch decks disagreed with the signoff run at ss

Our first sizing of the spine was tuned with scratch decks under build/dev that loaded the kit through its .lib call. At ss these showed 49.4 % duty at the spine end, while the signoff run of the same cells gave 48.5 %. The signoff runs ngspice with the kit's compatibility setting (ngbehavior=hsa), and our scratch decks ran without it.

We now keep a .spiceinit with `set ngbehavior=hsa` beside the scratch decks and take the corner includes from the signoff run deck. The last stage pull-up was then widened from 110 um to 115 um, which brought the spine's own edge skew within 6 ps at tt, ss and ff.
