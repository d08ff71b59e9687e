#include "spice/sha256.h"

#include <array>
#include <cerrno>
#include <cstring>
#include <fstream>

#include <openssl/evp.h>

#include "common/error.h"

namespace wirco::spice {

struct Sha256::Context {
    EVP_MD_CTX* handle = nullptr;
};

Sha256::Sha256() : context_(std::make_unique<Context>())
{
    context_->handle = EVP_MD_CTX_new();
    if (context_->handle == nullptr || EVP_DigestInit_ex(context_->handle, EVP_sha256(), nullptr) != 1) {
        EVP_MD_CTX_free(context_->handle);
        fail("OpenSSL could not start a SHA-256 digest");
    }
}

Sha256::~Sha256()
{
    EVP_MD_CTX_free(context_->handle);
}

void Sha256::update(std::string_view data)
{
    if (finished_)
        fail("SHA-256 digest updated after it was finished");
    if (EVP_DigestUpdate(context_->handle, data.data(), data.size()) != 1)
        fail("OpenSSL failed to update a SHA-256 digest");
}

std::string Sha256::hex_digest()
{
    if (finished_)
        fail("SHA-256 digest finished twice");
    finished_ = true;

    std::array<unsigned char, EVP_MAX_MD_SIZE> digest{};
    unsigned int length = 0;
    if (EVP_DigestFinal_ex(context_->handle, digest.data(), &length) != 1 || length != 32)
        fail("OpenSSL failed to finish a SHA-256 digest");

    static constexpr char digits[] = "0123456789abcdef";
    std::string text;
    text.reserve(2 * length);
    for (unsigned int i = 0; i < length; ++i) {
        text.push_back(digits[digest[i] >> 4]);
        text.push_back(digits[digest[i] & 0xf]);
    }
    return text;
}

std::string sha256_hex(std::string_view data)
{
    Sha256 hash;
    hash.update(data);
    return hash.hex_digest();
}

std::string sha256_file_hex(const std::filesystem::path& file)
{
    std::error_code error;
    if (!std::filesystem::is_regular_file(file, error))
        fail("cannot hash {}: not a readable file", file.string());

    std::ifstream stream(file, std::ios::binary);
    if (!stream)
        fail("cannot open {}: {}", file.string(), std::strerror(errno));

    Sha256 hash;
    std::array<char, 1 << 16> buffer{};
    while (stream) {
        stream.read(buffer.data(), buffer.size());
        hash.update(std::string_view(buffer.data(), static_cast<std::size_t>(stream.gcount())));
    }
    if (!stream.eof())
        fail("read error while hashing {}", file.string());
    return hash.hex_digest();
}

}  // namespace wirco::spice
