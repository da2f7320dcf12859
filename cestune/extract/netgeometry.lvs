# This part is run after the kit's LVS deck in the same KLayout session, so that the net shapes come from the
# deck's own connectivity and carry the names of the netlist that it writes.

geometry_layers = {
  'Metal1' => metal1_con,
  'Metal2' => metal2_con,
  'Metal3' => metal3_con,
  'Metal4' => metal4_con,
  'Metal5' => metal5_con,
  'TopMetal1' => topmetal1_con,
  'TopMetal2' => topmetal2_con
}

def geometry_polygon_lines(kind, layer_name, region, scale)
  region.merged.each.map do |polygon|
    lines = []
    points = polygon.each_point_hull.map { |p| format('%.4f %.4f', p.x * scale, p.y * scale) }
    lines << "#{kind} #{layer_name} #{points.join(' ')}"
    polygon.holes.times do |h|
      hole = polygon.each_point_hole(h).map { |p| format('%.4f %.4f', p.x * scale, p.y * scale) }
      lines << "hole #{layer_name} #{hole.join(' ')}"
    end
    lines
  end.flatten
end

geometry_netlist = l2n_data.netlist
geometry_top = geometry_netlist.top_circuits.first
raise 'no top circuit in the layout netlist' if geometry_top.nil?

scale = dbu
File.open($geometry, 'w') do |file|
  file.puts "cell #{geometry_top.name}"
  geometry_top.each_device do |device|
    file.puts format('device %s %s %.4f %.4f', device.expanded_name, device.device_class.name,
                     device.trans.disp.x, device.trans.disp.y)
  end
  # the SPICE writer tells apart pieces that carry the same label by a $ suffix, and so does this
  used_names = {}
  geometry_top.each_net do |net|
    name = net.expanded_name
    suffix = 0
    while used_names[name]
      suffix += 1
      name = "#{net.expanded_name}$#{suffix}"
    end
    used_names[name] = true
    file.puts "net #{name}"
    geometry_layers.each do |layer_name, layer|
      region = l2n_data.shapes_of_net(net, layer.data, true)
      # the top plate over the MIM dielectric belongs to the cap_cmim model
      region -= mim_drw.data if layer_name == 'TopMetal1'
      geometry_polygon_lines('poly', layer_name, region, scale).each { |line| file.puts line }
    end
  end
  file.puts 'end'
end
logger.info("cestune net geometry written to #{$geometry}")
