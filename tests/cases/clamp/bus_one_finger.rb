# encoding: utf-8
load File.join(File.dirname(__FILE__), "variant.rb")

# one finger a block, whose gate bar is shorter than the strap
ClampVariant.draw("bovra_clamp_bus", core: { blocks: 1, fingers: 1 })
