from ..layout import tech
