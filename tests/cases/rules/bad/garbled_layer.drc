# tiny layer list for the [rules] tests
def get_polygons(layer, data_type)
  ps = polygons(layer, data_type)
  ps.merged
end
activ_drw = get_polygons(1, 0)
cont_drw = get_polygons(6, 0)
metal1_drw = get_polygons(8, x)
metal1_pin = get_polygons(8, 2)
metal1_text = labels(8, 25)
