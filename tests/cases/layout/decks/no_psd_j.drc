-> do
    PGate.ext_enclosed(pSD_Nsram, 0.35.um)
end.().output("pSD.i", "Min. pSD enclosure of PFET gate not inside ThickGateOx = 0.35")
-> do
    PGate.ext_enclosed(pSDHV_Nsram, 0.4.um)
end.().output("pSD.i1", "Min. pSD enclosure of PFET gate inside ThickGateOx = 0.40")
-> do
    pSD_Nsram.ext_separation(NGate_outside_SVaricap, 0.25.um)
-> do
    pSD_Nsram.ext_separation(NGate_outside_SVaricap.inside(ThickGateOx), 0.4.um)
end.().output("pSD.j1", "Min. pSD space to NFET gate inside ThickGateOx = 0.40")
