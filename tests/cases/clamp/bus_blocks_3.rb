# encoding: utf-8
load File.join(File.dirname(__FILE__), "variant.rb")

# three blocks of 20 fingers, the middle one under the cell's centre
ClampVariant.draw("bovra_clamp_bus", core: { blocks: 3, fingers: 20 })
