# spare given twice in motion_unit, whose parts then add up to 3000

cell ab_pixel
limit 5000

lines {
    mim_array     {budget 1350 about {MiM array and its ring}}
    photoreceptor {budget 200 about {core devices}}
    ota           {budget 300 block amp about {the amplifier}}
    motion_unit   {budget 2500 parts {filter {count 2 budget 700 block filter} spare {budget 1100} spare {budget 500}}}
    routing       {budget 650}
}
