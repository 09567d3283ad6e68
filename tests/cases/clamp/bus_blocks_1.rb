# encoding: utf-8
load File.join(File.dirname(__FILE__), "variant.rb")

# half the clamp: one block of 30 fingers
ClampVariant.draw("bovra_clamp_bus", core: { blocks: 1 })
