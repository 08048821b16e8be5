# no motion_unit line

cell ab_pixel
limit 5000

lines {
    mim_array     {budget 1350 about {MiM array and its ring}}
    photoreceptor {budget 200 about {core devices}}
    ota           {budget 300 block amp about {the amplifier}}
    routing       {budget 650}
}
