Design failures
===============

Each note gives what was seen, its cause and the fix. They come from hand runs of single
blocks and from the channel benches.

vref offset from single-finger replica devices
  The vref replica sat about 2 mV away from the CSA input, which alone used the whole
  pole-zero budget. Cause: the replica used nf = 1 devices against the multi-finger CSA
  devices, and the kit's models give an nf = 1 device about 4% more current per finger.
  Fix: every matched device, replicas and bias units included, has nf of 2 or more with the
  same finger width.

Long narrow NMOS with no model at ss
  A vbp filter device of W 0.42 um and L 20 um stopped the operating point at ss with a
  model parameter error (negative Pclm). Cause: the edge of the kit's binning. Fix: W 0.5 um.

Channel length over 20 um
  Devices longer than 20 um fall outside the model bins. Fix: long resistive devices are made
  of several 20 um devices in series.

CSA load noise copied from the bias
  The noise of the bias diode that sets vbp reached the CSA input through its 40-finger load,
  worth well over 100 e. Fix: vbp reaches the load gates through a series string of long
  NMOS devices with about 4 pF of PMOS gate capacitance, and the load runs at L 4 um, which
  lowers its own gm and flicker noise.
