# tiny maximal deck for the [rules] tests
Metal1 = source.polygons("8/0")
Cont = source.polygons("6/0")
-> do
    Cont.ext_enclosed(Metal1, 0.05.um)
end.().output("M1.c1", "Min. Metal1 endcap enclosure of Cont = 0.05")
-> do
    Metal1.ext_with_area([["<", 0.09.um2]])
end.().output("M1.d", Min. Metal1 area)
