Capacitor arrays and top-plate loads for the model

* Supplies and static controls
* The top switches are open and the comparator sits in reset, as at the
* sampling instant.
vavdd avdd 0 {vdd}
vvcm vcm 0 0.5
ven en 0 0
venb en_b 0 {vdd}
vclk clk 0 0

* Top plates at ac ground
vtopp topp 0 dc 0.5 ac 0
vtopn topn 0 dc 0.5 ac 0

* Bottom plates, each group driven by its own source
vbp8 bp8 0 dc 0.5 ac 0
vbp7 bp7 0 dc 0.5 ac 0
vbp6 bp6 0 dc 0.5 ac 0
vbp5 bp5 0 dc 0.5 ac 0
vbp4 bp4 0 dc 0.5 ac 0
vbp3 bp3 0 dc 0.5 ac 0
vbp2 bp2 0 dc 0.5 ac 0
vbp1 bp1 0 dc 0.5 ac 0
vbp0 bp0 0 dc 0.5 ac 0
vbpd bpd 0 dc 0.5 ac 0
vbn8 bn8 0 dc 0.5 ac 0
vbn7 bn7 0 dc 0.5 ac 0
vbn6 bn6 0 dc 0.5 ac 0
vbn5 bn5 0 dc 0.5 ac 0
vbn4 bn4 0 dc 0.5 ac 0
vbn3 bn3 0 dc 0.5 ac 0
vbn2 bn2 0 dc 0.5 ac 0
vbn1 bn1 0 dc 0.5 ac 0
vbn0 bn0 0 dc 0.5 ac 0
vbnd bnd 0 dc 0.5 ac 0

* Both arrays with the loads of their top plates
xcdacp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd 0 cdac
xcdacn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd 0 cdac
xswp topp vcm en en_b avdd 0 top_switch
xswn topn vcm en en_b avdd 0 top_switch
xcmp topn topp clk q qb avdd 0 comparator

.control
let scale = 1e15 / (2 * pi * 1e6)

* Drive one group at a time
* Each reading is copied into the constant plot and its ac plot destroyed, so
* a failed ac run leaves no earlier plot to be read in its place.
foreach side p n
  foreach group 8 7 6 5 4 3 2 1 0 d
    alter @vb{$side}{$group}[acmag] = 1
    ac lin 1 1meg 1meg
    set run = $curplot
    setplot const
    let cap = imag({$run}.vtop{$side}#branch) * scale
    destroy $run
    alter @vb{$side}{$group}[acmag] = 0
    echo "cap_{$side}{$group}_ff = $&cap"
    unlet cap
  end
end

* Read each top plate's whole load with the bottom plates at ac ground
foreach side p n
  foreach group 8 7 6 5 4 3 2 1 0 d
    alter @vb{$side}{$group}[acmag] = 0
  end
end
alter @vtopp[acmag] = 1
ac lin 1 1meg 1meg
let load = abs(imag(i(vtopp))) * 1e15 / (2 * pi * 1e6)
echo "top_p_ff = $&load"
alter @vtopp[acmag] = 0
alter @vtopn[acmag] = 1
ac lin 1 1meg 1meg
let load = abs(imag(i(vtopn))) * 1e15 / (2 * pi * 1e6)
echo "top_n_ff = $&load"
.endc

.end
