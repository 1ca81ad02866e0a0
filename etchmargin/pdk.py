# ----------------------------------------------------------------------------
# pdk.py: the project's own gdsfactory PDK
# ----------------------------------------------------------------------------

import functools

from etchmargin import tech


# gdsfactory reads the environment variable PDK (sky130A on these machines) as
# the name of a Python module. Activate our own PDK before any component is
# made, so that lookup never runs.
@functools.lru_cache(maxsize=None)
def activate():
    import gdsfactory
    from gdsfactory.technology import LayerMap
    from gdsfactory.typings import Layer

    kit = tech.load()
    attributes = {}
    for name, number in kit.layers.items():
        identifier = name.replace(".", "_").replace("-", "_")
        if identifier.isidentifier() and identifier not in attributes:
            attributes[identifier] = tuple(number)
    layers = type("EtchmarginLayers", (LayerMap,),
                  {"__annotations__": {key: Layer for key in attributes}, **attributes})
    pdk = gdsfactory.Pdk(name="etchmargin", layers=layers)
    pdk.activate()
    return pdk
