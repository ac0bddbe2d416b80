# Template rendering
import jinja2

_environment = jinja2.Environment(
    loader=jinja2.PackageLoader("ennet", "templates"),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)


def render(template, **values):
    return _environment.get_template(template).render(**values)
