# routing gives its budget twice, 650 and 10

cell ab_pixel
limit 5000

lines {
    mim_array     {budget 1350 about {MiM array and its ring}}
    photoreceptor {budget 200 about {core devices}}
    ota           {budget 300 block amp about {the amplifier}}
    motion_unit   {budget 2500 parts {filter {count 2 budget 700 block filter} spare {budget 1100}}}
    routing       {budget 650 budget 10}
}
