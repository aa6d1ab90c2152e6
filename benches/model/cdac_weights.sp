model cdac: bit capacitances of both CDAC sides
* ==============================================================================
* cdac_weights.sp                bit capacitances of both CDAC sides
* ==============================================================================

.param vcmt = 0.6
.param vcm  = 0.45

* ------------------------------------------------------------------ arrays
* Each top plate is held at vcmt by its own source, whose current at 1 MHz
* is the capacitance of the one bottom plate that carries the ac drive.
vtopp topp 0 dc {vcmt}
vtopn topn 0 dc {vcmt}

xarrayp topp botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 cdac_array
xarrayn topn botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 cdac_array

* ------------------------------------------------------------------ bottom plates
vbotp10 botp10 0 dc {vcm} ac 0
vbotp9  botp9  0 dc {vcm} ac 0
vbotp8  botp8  0 dc {vcm} ac 0
vbotp7  botp7  0 dc {vcm} ac 0
vbotp6  botp6  0 dc {vcm} ac 0
vbotp5  botp5  0 dc {vcm} ac 0
vbotp4  botp4  0 dc {vcm} ac 0
vbotp3  botp3  0 dc {vcm} ac 0
vbotp2  botp2  0 dc {vcm} ac 0
vbotp1  botp1  0 dc {vcm} ac 0
vbotp0  botp0  0 dc {vcm} ac 0
vbotn10 botn10 0 dc {vcm} ac 0
vbotn9  botn9  0 dc {vcm} ac 0
vbotn8  botn8  0 dc {vcm} ac 0
vbotn7  botn7  0 dc {vcm} ac 0
vbotn6  botn6  0 dc {vcm} ac 0
vbotn5  botn5  0 dc {vcm} ac 0
vbotn4  botn4  0 dc {vcm} ac 0
vbotn3  botn3  0 dc {vcm} ac 0
vbotn2  botn2  0 dc {vcm} ac 0
vbotn1  botn1  0 dc {vcm} ac 0
vbotn0  botn0  0 dc {vcm} ac 0

.control
set num_threads=1

foreach side p n
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    alter @vbot{$side}{$bit}[acmag] = 1
    ac lin 1 1meg 1meg
    let farad = abs(imag(i(vtop{$side})))/(2*pi*1e6)
    let femto = farad*1e15
    echo "cap_{$side}{$bit}_ff = $&femto"
    alter @vbot{$side}{$bit}[acmag] = 0
    destroy all
  end
end
.endc
.end
