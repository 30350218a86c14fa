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
-> do
    lNw_c.ext_enclosed(NWell_Nsram, 0.33.um, consider_overlaps_as_errors: true)
end.().output("NW.c", "Min. NWell enclosure of P+Activ not inside ThickGateOx = 0.33")
-> do
    PActHV_ana.ext_outside(SVaricap_or_schottky_nbl1).ext_enclosed(NWell, 0.62.um, consider_overlaps_as_errors: true)
end.().output("NW.c1", "Min. NWell enclosure of P+Activ inside ThickGateOx = 0.62")
-> do
    NWell_Nsram.ext_separation(NActLV, 0.29.um, consider_overlaps_as_errors: true)
end.().output("NW.d", "Min. NWell space to external N+Activ not inside ThickGateOx = 0.29")
-> do
    NWell.ext_separation(NActHV_ana, 0.62.um)
end.().output("NW.d1", "Min. NWell space to external N+Activ inside ThickGateOx = 0.62")
