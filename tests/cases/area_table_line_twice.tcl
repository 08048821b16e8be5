# photoreceptor given twice, the larger budget first; the five lines and the
# second photoreceptor add up to 5150

cell ab_pixel
limit 5000

lines {
    mim_array     {budget 1350 about {MiM array and its ring}}
    photoreceptor {budget 200 about {core devices}}
    ota           {budget 300 block amp about {the amplifier}}
    motion_unit   {budget 2500 parts {filter {count 2 budget 700 block filter} spare {budget 1100}}}
    routing       {budget 650}
    photoreceptor {budget 150 about {core devices, counted again}}
}
