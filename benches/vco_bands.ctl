* range, overlap and step of the bands, gain at band 8
* flow and fhigh hold each band at the low and high control voltage, fgain band 8 at 0.8, 0.9 and 1.0 V, all in GHz

* input check
let bands = 0
let bands = length(flow)
let given = 0
let given = (bands ge 2) * (length(fhigh) eq bands) * (length(fgain) eq 3)
if given = 0
  echo "Error: vco bands: flow and fhigh need one entry for each band, and fgain three"
  quit 1
end
let band = 0
while band < bands
  let rising = 0
  let rising = (flow[band] gt 0) * (fhigh[band] gt flow[band])
  if rising = 0
    echo "Error: vco bands: band $&band does not rise from flow to fhigh"
    quit 1
  end
  let band = band + 1
end
let rising = 0
let rising = (fgain[0] gt 0) * (fgain[1] gt 0) * (fgain[2] gt 0)
if rising = 0
  echo "Error: vco bands: fgain holds a point that was not measured"
  quit 1
end

* range ends
let lowest = vecmin(flow)
let other = vecmin(fhigh)
let fmin = (lowest lt other)*lowest + (lowest ge other)*other
let highest = vecmax(fhigh)
let other = vecmax(flow)
let fmax = (highest gt other)*highest + (highest le other)*other

* least overlap and largest step of adjacent codes
let overlap = 1000
let stepmax = 0
let band = 0
while band < bands - 1
  let upper = band + 1
  let top = (fhigh[band] lt fhigh[upper])*fhigh[band] + (fhigh[band] ge fhigh[upper])*fhigh[upper]
  let bottom = (flow[band] gt flow[upper])*flow[band] + (flow[band] le flow[upper])*flow[upper]
  let shared = top - bottom
  let step = (flow[band] + fhigh[band] - flow[upper] - fhigh[upper])/2
  if step le 0
    echo "Error: vco bands: band $&upper does not lie below band $&band"
    quit 1
  end
  let share = 100*shared/step
  if step > stepmax
    let stepmax = step
  end
  if share < overlap
    let overlap = share
  end
  let band = band + 1
end

* gain in MHz/V
let kvco = 1000*(fgain[2] - fgain[0])/0.2
let f8 = fgain[1]
