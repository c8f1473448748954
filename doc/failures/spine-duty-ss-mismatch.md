# Spine duty at ss under new mismatch draws

The compensated bias and the second V-to-I pair add devices to every deck, so each fixed-seed mismatch sample of the duty bench draws anew. With the new draws the spine end at ss and 1.2 GHz averaged 48.66 % over the 16 samples and sample 10 read 46.92 %, under the 47 % limit. The buffer delivered 50.4 % on average there, and the switch and the spine each took about 0.9 % off the high time at ss, against about 0.3 % at tt. At ff the same samples read 50.3 to 51.4 %.

The array driver was centred for the first loop's draws. Its pfet went from 115 to 135 um (3.1 times the nfet), which moves the spine end up by about 1.5 % at ss and 0.8 % at ff in single-sample runs of the duty bench (ss samples 1 to 7, ff sample 1). Rerun with the wider pfet, ss samples 1 to 10 read 48.40 to 51.41 % (sample 10 at 48.40 %) and ff samples 1 to 11 read 50.24 to 52.29 %. tt and ff samples 12 to 16 were not rerun to their end.
